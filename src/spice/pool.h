// ngspice process pool
#pragma once

#include <string>
#include <vector>

namespace folsa {

struct SpiceJob {
    std::string label;   // cell and corner, for messages
    std::string folder;  // own run folder holding deck.sp
};

struct SpiceRun {
    int exit_status = -1;  // ngspice's exit code, or -1 if it died by a signal
    double wall_seconds = 0;
    double cpu_seconds = 0;
    std::string output_path;  // ngspice's stdout and stderr
};

// runs `ngspice -b deck.sp` in each job's folder, at most width at once
std::vector<SpiceRun> run_pool(const std::vector<SpiceJob>& jobs, int width, const std::string& ngspice);

}  // namespace folsa
