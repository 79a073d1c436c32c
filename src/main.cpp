// folsa command line

#include <cstring>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "characterise/char_command.h"
#include "layout/writers.h"
#include "liberty/liberty_commands.h"
#include "symbolic/cell_compiler.h"
#include "tech/row_template.h"
#include "tech/rule_table.h"

namespace {

int usage() {
    std::cerr << "usage: folsa gen --rules FILE --template FILE --out DIR CELL.sym...\n"
                 "       folsa char --corners FILE --tables FILE --cells DIR --extracted DIR --lef DIR --out DIR [--jobs N] CELL...\n"
                 "       folsa verilog --lib FILE... --out DIR\n"
                 "       folsa merge --out FILE CELL.lib...\n";
    return 2;
}

int generate(const std::vector<std::string>& args) {
    std::string rules_path, template_path, out;
    std::vector<std::string> sources;
    for (size_t i = 0; i < args.size(); ++i) {
        auto value = [&]() -> std::string {
            if (i + 1 >= args.size()) throw std::runtime_error(args[i] + " needs a value");
            return args[++i];
        };
        if (args[i] == "--rules") rules_path = value();
        else if (args[i] == "--template") template_path = value();
        else if (args[i] == "--out") out = value();
        else if (args[i].rfind("--", 0) == 0) throw std::runtime_error("unknown option " + args[i]);
        else sources.push_back(args[i]);
    }
    if (rules_path.empty() || template_path.empty() || out.empty()) return usage();

    auto rules = folsa::RuleTable::load(rules_path);
    auto row = folsa::RowTemplate::load(template_path);
    for (const char* folder : {"gds", "mag", "lef", "dump"}) std::filesystem::create_directories(out + "/" + folder);
    folsa::write_site_lef(row, out + "/lef/" + row.text("site.name") + ".lef");

    for (const auto& source : sources) {
        auto cell = folsa::compile_cell(source, rules, row);
        folsa::write_gds(cell, out + "/gds/" + cell.name + ".gds");
        folsa::write_mag(cell, out + "/mag/" + cell.name + ".mag");
        folsa::write_lef(cell, template_path, out + "/lef/" + cell.name + ".lef");
        folsa::write_dump(cell, out + "/dump/" + cell.name + ".txt");
        std::cout << "folsa gen: " << cell.name << " " << cell.sites << " sites, " << cell.transistors.size()
                  << " transistors, " << cell.shapes.size() << " shapes\n";
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) return usage();
    std::vector<std::string> args(argv + 2, argv + argc);
    try {
        if (std::strcmp(argv[1], "gen") == 0) return generate(args);
        if (std::strcmp(argv[1], "char") == 0) return folsa::characterise_command(args);
        if (std::strcmp(argv[1], "verilog") == 0) return folsa::verilog_command(args);
        if (std::strcmp(argv[1], "merge") == 0) return folsa::merge_command(args);
        return usage();
    } catch (const std::exception& error) {
        std::cerr << "folsa: error: " << error.what() << "\n";
        return 1;
    }
}
