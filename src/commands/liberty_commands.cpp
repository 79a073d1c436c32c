// folsa verilog and folsa merge

#include "commands/liberty_commands.h"

#include <filesystem>
#include <iostream>
#include <map>

#include "liberty/liberty_merge.h"
#include "liberty/liberty_reader.h"
#include "liberty/verilog_model.h"
#include "util/error.h"
#include "util/text.h"

namespace folsa {

int verilog_command(const std::vector<std::string>& args) {
    std::vector<std::string> libraries;
    std::string out;
    for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--out") {
            if (i + 1 >= args.size()) throw Error("--out needs a value");
            out = args[++i];
        } else if (args[i] == "--lib") {
            // take every file up to the next option
            size_t first = libraries.size();
            while (i + 1 < args.size() && args[i + 1].rfind("--", 0) != 0) libraries.push_back(args[++i]);
            if (libraries.size() == first) throw Error("--lib needs at least one Liberty file");
        } else {
            throw Error("unknown argument " + args[i] + " (usage: folsa verilog --lib FILE... --out DIR)");
        }
    }
    if (libraries.empty() || out.empty()) throw Error("usage: folsa verilog --lib FILE... --out DIR");

    // read every library before writing, so that a bad one leaves no partial set
    std::vector<LibertyFile> files;
    for (const auto& path : libraries) files.push_back(LibertyFile::read(path));
    std::map<std::string, std::string> owners;
    std::vector<std::pair<std::string, VerilogModel>> models;
    for (const auto& file : files) {
        for (const LibertyGroup* cell : file.cells()) {
            auto [owner, fresh] = owners.emplace(cell->name(), file.path() + ":" + std::to_string(cell->line));
            if (!fresh) file.fail(cell->line, "cell " + cell->name() + " is given a second time, after " + owner->second);
            models.emplace_back(cell->name(), verilog_model(file, *cell));
        }
    }
    if (models.empty()) throw Error("the Liberty files hold no cell");

    // write one model a cell
    std::filesystem::create_directories(out);
    for (const auto& [name, model] : models) {
        std::string path = out + "/" + name + ".v";
        write_file(path, model.text);
        std::cout << "folsa verilog: " << name << ", " << model.arcs << (model.arcs == 1 ? " timing arc, " : " timing arcs, ")
                  << path << "\n";
    }
    return 0;
}

int merge_command(const std::vector<std::string>& args) {
    std::vector<std::string> sources;
    std::string out;
    for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--out") {
            if (i + 1 >= args.size()) throw Error("--out needs a value");
            out = args[++i];
        } else if (args[i].rfind("--", 0) == 0) {
            throw Error("unknown option " + args[i] + " (usage: folsa merge --out FILE CELL.lib...)");
        } else {
            sources.push_back(args[i]);
        }
    }
    if (sources.empty() || out.empty()) throw Error("usage: folsa merge --out FILE CELL.lib...");

    std::vector<LibertyFile> files;
    for (const auto& path : sources) files.push_back(LibertyFile::read(path));
    std::string merged = merge_liberty(files);
    write_file(out, merged);

    size_t cells = 0;
    for (const auto& file : files) cells += file.cells().size();
    std::cout << "folsa merge: " << cells << (cells == 1 ? " cell" : " cells") << " from " << files.size()
              << (files.size() == 1 ? " file, " : " files, ") << out << "\n";
    return 0;
}

}  // namespace folsa
