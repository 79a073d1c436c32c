// ngspice process pool

#include "spice/pool.h"

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/time.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cstdio>
#include <map>

#include "util/error.h"

namespace folsa {

namespace {

using Clock = std::chrono::steady_clock;

pid_t start(const SpiceJob& job, const std::string& ngspice, const std::string& output_path) {
    pid_t pid = fork();
    if (pid < 0) throw Error("cannot fork for " + job.label);
    if (pid == 0) {
        // child: own folder, output to a file, no terminal input
        if (chdir(job.folder.c_str()) != 0) _exit(127);
        int out = open(output_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int none = open("/dev/null", O_RDONLY);
        if (out < 0 || none < 0) _exit(127);
        dup2(none, 0);
        dup2(out, 1);
        dup2(out, 2);
        execlp(ngspice.c_str(), ngspice.c_str(), "-b", "deck.sp", static_cast<char*>(nullptr));
        std::perror(ngspice.c_str());
        _exit(127);
    }
    return pid;
}

}  // namespace

std::vector<SpiceRun> run_pool(const std::vector<SpiceJob>& jobs, int width, const std::string& ngspice) {
    if (width < 1) throw Error("the pool needs at least one process");
    std::vector<SpiceRun> runs(jobs.size());
    std::map<pid_t, std::pair<size_t, Clock::time_point>> running;
    size_t next = 0;

    while (next < jobs.size() || !running.empty()) {
        // fill free places
        while (next < jobs.size() && static_cast<int>(running.size()) < width) {
            runs[next].output_path = jobs[next].folder + "/ngspice.out";
            pid_t pid = start(jobs[next], ngspice, "ngspice.out");
            running[pid] = {next, Clock::now()};
            ++next;
        }

        // collect one finished process
        int status = 0;
        struct rusage usage {};
        pid_t pid = wait4(-1, &status, 0, &usage);
        if (pid < 0) throw Error("wait for ngspice failed");
        auto found = running.find(pid);
        if (found == running.end()) continue;
        SpiceRun& run = runs[found->second.first];
        run.exit_status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
        run.wall_seconds = std::chrono::duration<double>(Clock::now() - found->second.second).count();
        run.cpu_seconds = usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
                          (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec) * 1e-6;
        running.erase(found);
    }
    return runs;
}

}  // namespace folsa
