// folsa char

#include "commands/char_command.h"

#include <sched.h>

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <thread>

#include "characterise/cell_spec.h"
#include "characterise/combinational.h"
#include "characterise/sequential.h"
#include "liberty/liberty_writer.h"
#include "spice/pool.h"
#include "spice/results.h"
#include "util/error.h"
#include "util/text.h"

namespace folsa {

namespace {

namespace fs = std::filesystem;

struct Options {
    std::string corners = "tech/corners";
    std::string tables = "tech/char.tables";
    std::string cells = "cells";
    std::string extracted = "build/extracted";
    std::string lef = "build/lef";
    std::string out = "build/lib";
    std::string work = "build/char";
    std::string models;
    std::string ngspice = "ngspice";
    int jobs = 0;
    std::vector<std::string> names;
};

// the cores this process may run on, as nproc counts them
int usable_cores() {
    cpu_set_t set;
    if (sched_getaffinity(0, sizeof set, &set) == 0) return std::max(1, CPU_COUNT(&set));
    return std::max(1u, std::thread::hardware_concurrency());
}

Options parse_options(const std::vector<std::string>& args) {
    Options options;
    for (size_t i = 0; i < args.size(); ++i) {
        auto value = [&]() -> std::string {
            if (i + 1 >= args.size()) throw Error(args[i] + " needs a value");
            return args[++i];
        };
        if (args[i] == "--corners") options.corners = value();
        else if (args[i] == "--tables") options.tables = value();
        else if (args[i] == "--cells") options.cells = value();
        else if (args[i] == "--extracted") options.extracted = value();
        else if (args[i] == "--lef") options.lef = value();
        else if (args[i] == "--out") options.out = value();
        else if (args[i] == "--work") options.work = value();
        else if (args[i] == "--models") options.models = value();
        else if (args[i] == "--ngspice") options.ngspice = value();
        else if (args[i] == "--jobs") {
            std::string text = value();
            long long jobs = 0;
            if (!parse_int(text, jobs) || jobs < 1) throw Error("--jobs needs a positive count, not " + text);
            options.jobs = static_cast<int>(jobs);
        } else if (args[i].rfind("--", 0) == 0) throw Error("unknown option " + args[i]);
        else options.names.push_back(args[i]);
    }
    if (options.names.empty()) throw Error("folsa char needs at least one cell");
    if (options.jobs == 0) options.jobs = usable_cores();
    if (options.models.empty()) {
        const char* root = std::getenv("PDK_ROOT");
        if (!root || !*root) throw Error("PDK_ROOT is not set and --models is not given");
        options.models = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    }
    if (!fs::exists(options.models)) throw Error(options.models + ": no such model library");
    return options;
}


std::string seconds(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.1f s", value);
    return text;
}

}  // namespace

int characterise_command(const std::vector<std::string>& args) {
    Options options = parse_options(args);
    auto corners = load_corners(options.corners);
    auto tables = load_index_tables(options.tables);

    // read every cell before any simulation
    std::vector<CellSpec> cells;
    for (const auto& name : options.names) {
        CellSpec cell = load_cell_spec(options.cells + "/" + name + ".char", options.extracted + "/" + name + ".spice",
                                       options.lef + "/" + name + ".lef");
        if (cell.name != name) throw Error(name + ": the netlist holds " + cell.name);
        if (!cell.drive.empty() && !tables.loads_pf.count(cell.drive))
            throw Error(name + ": drive " + cell.drive + " has no load index in " + options.tables);
        if (cell.sequential && (tables.async_slews_ns.empty() || !tables.async_loads_pf.count(cell.drive) ||
                                tables.constraint_slews_ns.empty()))
            throw Error(name + ": a flip-flop needs async_slew, async_load " + cell.drive + " and constraint_slew in " +
                        options.tables);
        cells.push_back(cell);
    }

    // one deck per cell and corner, two for a flip-flop; a cell with no outputs needs none
    struct Work {
        const CellSpec* cell;
        const Corner* corner;
        std::string folder;
        std::vector<int> jobs;
        FlopFirstResult first;
    };
    std::vector<Work> work;
    std::vector<SpiceJob> jobs;
    for (const auto& cell : cells) {
        for (const auto& corner : corners) {
            std::string lib = options.out + "/" + corner.name + "/" + cell.name + ".lib";
            fs::remove(lib);
            Work item{&cell, &corner, options.work + "/" + corner.name + "/" + cell.name, {}, {}};
            if (cell.has_logic()) {
                fs::remove_all(item.folder);
                std::string folder = cell.sequential ? item.folder + "/states" : item.folder;
                fs::create_directories(folder);
                CellSpec simulated = cell;
                simulated.netlist_path = fs::absolute(cell.netlist_path).string();
                write_file(folder + "/deck.sp", cell.sequential
                                                     ? flop_first_deck(simulated, corner, tables, options.models)
                                                     : combinational_deck(simulated, corner, tables, options.models));
                item.jobs.push_back(static_cast<int>(jobs.size()));
                jobs.push_back({cell.name + " at " + corner.name, folder});
            }
            work.push_back(item);
        }
    }

    // simulate
    std::cout << "folsa char: " << jobs.size() << " ngspice runs, " << std::min<int>(options.jobs, jobs.size())
              << " at once\n" << std::flush;
    auto started = std::chrono::steady_clock::now();
    auto runs = run_pool(jobs, options.jobs, options.ngspice);

    // the values of one run, or an error naming it
    int failures = 0;
    double cpu_total = 0;
    auto values_of = [&](const SpiceRun& run, const std::string& context) {
        cpu_total += run.cpu_seconds;
        std::cout << "folsa char: " << context << ": " << seconds(run.wall_seconds) << " wall, "
                  << seconds(run.cpu_seconds) << " CPU\n";
        if (run.exit_status != 0)
            throw Error(context + ": ngspice exited with status " + std::to_string(run.exit_status) + ", see " +
                        run.output_path);
        return read_spice_output(read_file(run.output_path), context);
    };

    // flip-flops: the states and side states of the first run give the second deck
    std::vector<SpiceJob> second_jobs;
    std::vector<bool> failed(work.size(), false);
    for (size_t w = 0; w < work.size(); ++w) {
        Work& item = work[w];
        if (!item.cell->sequential) continue;
        std::string context = item.cell->name + " at " + item.corner->name;
        try {
            SpiceValues values = values_of(runs[item.jobs[0]], context + " (states)");
            try {
                item.first = read_flop_first(*item.cell, *item.corner, tables, values);
            } catch (const std::exception& error) {
                throw Error(context + ": " + error.what());
            }
            std::string folder = item.folder + "/tables";
            fs::create_directories(folder);
            CellSpec simulated = *item.cell;
            simulated.netlist_path = fs::absolute(item.cell->netlist_path).string();
            write_file(folder + "/deck.sp", flop_table_deck(simulated, *item.corner, tables, options.models, item.first));
            item.jobs.push_back(static_cast<int>(jobs.size() + second_jobs.size()));
            second_jobs.push_back({context, folder});
        } catch (const std::exception& error) {
            std::cerr << "folsa char: error: " << error.what() << "\n";
            failed[w] = true;
            ++failures;
        }
    }
    if (!second_jobs.empty()) {
        std::cout << "folsa char: " << second_jobs.size() << " more ngspice runs for the flip-flops' tables\n"
                  << std::flush;
        auto more = run_pool(second_jobs, options.jobs, options.ngspice);
        jobs.insert(jobs.end(), second_jobs.begin(), second_jobs.end());
        runs.insert(runs.end(), more.begin(), more.end());
    }
    double wall_total = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    // read results and write each library
    for (size_t w = 0; w < work.size(); ++w) {
        if (failed[w]) continue;
        const Work& item = work[w];
        const CellSpec& cell = *item.cell;
        const Corner& corner = *item.corner;
        std::string context = cell.name + " at " + corner.name;
        std::string lib = options.out + "/" + corner.name + "/" + cell.name + ".lib";
        try {
            CellModel model;
            if (cell.sequential) {
                SpiceValues values = values_of(runs[item.jobs.at(1)], context + " (tables)");
                double cpu = runs[item.jobs[0]].cpu_seconds + runs[item.jobs[1]].cpu_seconds;
                std::cout << "folsa char: " << context << ": " << seconds(cpu) << " CPU in both runs\n";
                try {
                    model = read_flop_tables(cell, corner, tables, item.first, values);
                } catch (const std::exception& error) {
                    throw Error(context + ": " + error.what());
                }
            } else if (!item.jobs.empty()) {
                SpiceValues values = values_of(runs[item.jobs[0]], context);
                try {
                    model = read_combinational(cell, corner, tables, values);
                } catch (const std::exception& error) {
                    throw Error(context + ": " + error.what());
                }
            } else {
                model.cell = cell;
                model.corner = corner;
                model.slews_ns = tables.slews_ns;
            }
            write_file(lib, liberty_text(model, tables, "written by folsa char from " + cell.netlist_path + "; do not edit"));
        } catch (const std::exception& error) {
            std::cerr << "folsa char: error: " << error.what() << "\n";
            ++failures;
        }
    }
    std::cout << "folsa char: total " << seconds(wall_total) << " wall, " << seconds(cpu_total) << " CPU, "
              << options.jobs << " processes at once on " << usable_cores() << " cores\n";
    if (failures) {
        std::cerr << "folsa char: " << failures << " of " << work.size() << " libraries not written\n";
        return 1;
    }
    return 0;
}

}  // namespace folsa
