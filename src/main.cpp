// folsa command line

#include <cstring>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "commands/char_command.h"
#include "commands/gen_command.h"
#include "commands/liberty_commands.h"

namespace {

int usage() {
    std::cerr << "usage: folsa gen --rules FILE --template FILE --out DIR CELL.sym...\n"
                 "       folsa char --corners FILE --tables FILE --cells DIR --extracted DIR --lef DIR --out DIR [--jobs N] CELL...\n"
                 "       folsa verilog --lib FILE... --out DIR\n"
                 "       folsa merge --out FILE CELL.lib...\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) return usage();
    std::vector<std::string> args(argv + 2, argv + argc);
    try {
        if (std::strcmp(argv[1], "gen") == 0) return folsa::generate_command(args);
        if (std::strcmp(argv[1], "char") == 0) return folsa::characterise_command(args);
        if (std::strcmp(argv[1], "verilog") == 0) return folsa::verilog_command(args);
        if (std::strcmp(argv[1], "merge") == 0) return folsa::merge_command(args);
        return usage();
    } catch (const std::exception& error) {
        std::cerr << "folsa: error: " << error.what() << "\n";
        return 1;
    }
}
