// folsa gen

#include "commands/gen_command.h"

#include <filesystem>
#include <iostream>
#include <stdexcept>

#include "layout/writers.h"
#include "symbolic/cell_compiler.h"
#include "tech/row_template.h"
#include "tech/rule_table.h"

namespace folsa {

int generate_command(const std::vector<std::string>& args) {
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
    if (rules_path.empty() || template_path.empty() || out.empty()) {
        std::cerr << "usage: folsa gen --rules FILE --template FILE --out DIR CELL.sym...\n";
        return 2;
    }

    auto rules = RuleTable::load(rules_path);
    auto row = RowTemplate::load(template_path);
    for (const char* folder : {"gds", "mag", "lef", "dump"}) std::filesystem::create_directories(out + "/" + folder);
    write_site_lef(row, out + "/lef/" + row.text("site.name") + ".lef");

    for (const auto& source : sources) {
        auto cell = compile_cell(source, rules, row);
        write_gds(cell, out + "/gds/" + cell.name + ".gds");
        write_mag(cell, out + "/mag/" + cell.name + ".mag");
        write_lef(cell, template_path, out + "/lef/" + cell.name + ".lef");
        write_dump(cell, out + "/dump/" + cell.name + ".txt");
        std::cout << "folsa gen: " << cell.name << " " << cell.sites << " sites, " << cell.transistors.size()
                  << " transistors, " << cell.shapes.size() << " shapes\n";
    }
    return 0;
}

}  // namespace folsa
