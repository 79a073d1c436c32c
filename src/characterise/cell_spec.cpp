// Characterisation inputs

#include "characterise/cell_spec.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>

#include "util/error.h"
#include "util/text.h"

namespace folsa {

namespace {

double parse_number(const std::string& text, const std::string& path, int line) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw SourceError(path, line, "cannot read the number '" + text + "'");
    return value;
}

std::vector<double> parse_ascending(const std::vector<std::string>& words, size_t first, const std::string& path,
                                    int line) {
    std::vector<double> values;
    for (size_t i = first; i < words.size(); ++i) {
        double value = parse_number(words[i], path, line);
        if (!(value > 0)) throw SourceError(path, line, "index value " + words[i] + " is not positive");
        if (!values.empty() && !(value > values.back()))
            throw SourceError(path, line, "index values must rise: " + words[i] + " follows " + words[i - 1]);
        values.push_back(value);
    }
    if (values.size() < 2) throw SourceError(path, line, "an index needs at least two values");
    return values;
}

// every line of a file with its number, comments and blank lines dropped
std::vector<std::pair<int, std::vector<std::string>>> read_statements(const std::string& path) {
    std::istringstream in(read_file(path));
    std::vector<std::pair<int, std::vector<std::string>>> statements;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto words = split_words(strip_comment(line));
        if (!words.empty()) statements.emplace_back(number, words);
    }
    return statements;
}

std::string upper(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::toupper(c); });
    return text;
}

}  // namespace

bool is_supply_port(const std::string& port) {
    std::string name = upper(port);
    return name == "VPWR" || name == "VGND" || name == "VPB" || name == "VNB";
}

std::vector<Corner> load_corners(const std::string& path) {
    std::vector<Corner> corners;
    for (const auto& [line, words] : read_statements(path)) {
        if (words.size() != 4) throw SourceError(path, line, "a corner is NAME PROCESS VDD TEMPERATURE");
        Corner corner{words[0], words[1], parse_number(words[2], path, line), parse_number(words[3], path, line)};
        if (!(corner.vdd > 0)) throw SourceError(path, line, "VDD must be positive");
        for (const auto& other : corners)
            if (other.name == corner.name) throw SourceError(path, line, "corner " + corner.name + " is given twice");
        corners.push_back(corner);
    }
    if (corners.empty()) throw Error(path + ": no corner");
    return corners;
}

IndexTables load_index_tables(const std::string& path) {
    IndexTables tables;
    for (const auto& [line, words] : read_statements(path)) {
        if (words[0] == "slew") {
            tables.slews_ns = parse_ascending(words, 1, path, line);
        } else if (words[0] == "load" && words.size() > 2) {
            tables.loads_pf[words[1]] = parse_ascending(words, 2, path, line);
        } else if (words[0] == "async_slew") {
            tables.async_slews_ns = parse_ascending(words, 1, path, line);
        } else if (words[0] == "async_load" && words.size() > 2) {
            tables.async_loads_pf[words[1]] = parse_ascending(words, 2, path, line);
        } else if (words[0] == "constraint_slew") {
            tables.constraint_slews_ns = parse_ascending(words, 1, path, line);
        } else if (words[0] == "window" && words.size() == 3) {
            double window = parse_number(words[2], path, line);
            if (!(window > 0)) throw SourceError(path, line, "the window must be positive");
            tables.window_ns_per_pf[words[1]] = window;
        } else {
            throw SourceError(path, line,
                              "expected 'slew VALUES', 'load DRIVE VALUES', 'window DRIVE NS_PER_PF', "
                              "'async_slew VALUES', 'async_load DRIVE VALUES' or 'constraint_slew VALUES'");
        }
    }
    if (tables.slews_ns.empty()) throw Error(path + ": no slew index");
    for (const auto& [drive, loads] : tables.loads_pf) {
        (void)loads;
        if (!tables.window_ns_per_pf.count(drive)) throw Error(path + ": drive " + drive + " has no window");
    }
    for (const auto& [drive, loads] : tables.async_loads_pf) {
        (void)loads;
        if (!tables.loads_pf.count(drive)) throw Error(path + ": asynchronous loads of drive " + drive + " without its loads");
    }
    return tables;
}

const OutputFunction* CellSpec::output(const std::string& pin) const {
    for (const auto& output : outputs)
        if (output.pin == pin) return &output;
    return nullptr;
}

CellSpec load_cell_spec(const std::string& char_path, const std::string& netlist_path, const std::string& lef_path) {
    CellSpec cell;
    cell.netlist_path = netlist_path;

    // ports of the extracted netlist
    {
        std::istringstream in(read_file(netlist_path));
        std::string line;
        while (std::getline(in, line)) {
            auto words = split_words(line);
            if (words.size() >= 2 && (words[0] == ".subckt" || words[0] == ".SUBCKT")) {
                if (!cell.name.empty()) throw Error(netlist_path + ": more than one .subckt");
                cell.name = words[1];
                cell.ports.assign(words.begin() + 2, words.end());
            }
        }
        if (cell.name.empty()) throw Error(netlist_path + ": no .subckt");
    }

    // functions, drive and the ff group
    bool has_ff = false;
    int ff_line = 0;
    auto is_port = [&](const std::string& name) {
        return std::find(cell.ports.begin(), cell.ports.end(), name) != cell.ports.end() && !is_supply_port(name);
    };
    for (const auto& [line, words] : read_statements(char_path)) {
        const std::string& key = words[0];
        bool ff_statement = key == "clocked_on" || key == "next_state" || key == "clear" || key == "preset" ||
                            key == "clear_preset_var1" || key == "clear_preset_var2";
        if (key == "cell" && words.size() == 2) {
            if (words[1] != cell.name)
                throw SourceError(char_path, line, "cell " + words[1] + " but the netlist holds " + cell.name);
        } else if (key == "function" && words.size() >= 3) {
            std::string text;
            for (size_t i = 2; i < words.size(); ++i) text += words[i];
            if (std::find(cell.ports.begin(), cell.ports.end(), words[1]) == cell.ports.end())
                throw SourceError(char_path, line, "output " + words[1] + " is not a port of " + cell.name);
            if (cell.output(words[1])) throw SourceError(char_path, line, "output " + words[1] + " is given twice");
            cell.outputs.push_back({words[1], Function::parse(text)});
        } else if (key == "drive" && words.size() == 2) {
            cell.drive = words[1];
        } else if (key == "ff") {
            if (has_ff) throw SourceError(char_path, line, "a second ff; a cell holds one");
            if (words.size() != 3 || words[1] == words[2])
                throw SourceError(char_path, line, "expected 'ff STATE STATE_INVERSE', two different names");
            for (size_t i = 1; i < 3; ++i)
                if (std::find(cell.ports.begin(), cell.ports.end(), words[i]) != cell.ports.end())
                    throw SourceError(char_path, line, "state " + words[i] + " has the name of a port");
            has_ff = true;
            ff_line = line;
            cell.flip_flop.state = words[1];
            cell.flip_flop.state_inverse = words[2];
        } else if (ff_statement) {
            if (!has_ff) throw SourceError(char_path, line, key + " before any 'ff STATE STATE_INVERSE'");
            std::string text;
            for (size_t i = 1; i < words.size(); ++i) text += words[i];
            auto& ff = cell.flip_flop;
            if (key == "clear_preset_var1" || key == "clear_preset_var2") {
                if (text != "L" && text != "H")
                    throw SourceError(char_path, line, key + " must be L or H, not '" + text + "'");
                (key == "clear_preset_var1" ? ff.clear_preset_var1 : ff.clear_preset_var2) = text[0];
                continue;
            }
            std::string& pin = key == "clocked_on" ? ff.clock
                               : key == "next_state" ? ff.data
                               : key == "clear"      ? ff.clear
                                                     : ff.preset;
            if (!pin.empty()) throw SourceError(char_path, line, key + " is given twice");
            bool active_low = key == "clear" || key == "preset";
            std::string name = active_low && text.size() > 1 && text[0] == '!' ? text.substr(1) : text;
            if (active_low && text[0] != '!')
                throw SourceError(char_path, line, key + " '" + text + "' must be one active-low pin, as in !PIN");
            if (!is_port(name))
                throw SourceError(char_path, line, key + " '" + text + "' must be " +
                                                       (active_low ? "! and " : "") + "one input port of " + cell.name +
                                                       (key == "clocked_on" ? " (a rising edge)" : ""));
            pin = name;
        } else {
            throw SourceError(char_path, line,
                              "expected 'cell NAME', 'function PIN EXPRESSION', 'drive NAME' or an ff statement");
        }
    }

    // a flip-flop: each output one state, each pin one role
    if (has_ff) {
        const auto& ff = cell.flip_flop;
        for (const auto& [key, given] : std::vector<std::pair<std::string, bool>>{
                 {"clocked_on", !ff.clock.empty()},
                 {"next_state", !ff.data.empty()},
                 {"clear", !ff.clear.empty()},
                 {"preset", !ff.preset.empty()},
                 {"clear_preset_var1", ff.clear_preset_var1 != 0},
                 {"clear_preset_var2", ff.clear_preset_var2 != 0}})
            if (!given) throw SourceError(char_path, ff_line, "ff " + ff.state + " " + ff.state_inverse + " has no " + key);
        std::vector<std::string> roles{ff.clock, ff.data, ff.clear, ff.preset};
        for (size_t i = 0; i < roles.size(); ++i)
            for (size_t j = i + 1; j < roles.size(); ++j)
                if (roles[i] == roles[j])
                    throw SourceError(char_path, ff_line, "pin " + roles[i] + " has two roles in the ff group");
        for (const auto& pin : roles)
            if (cell.output(pin)) throw SourceError(char_path, ff_line, "output " + pin + " cannot drive the ff group");
        for (const auto& output : cell.outputs)
            if (output.function.text() != ff.state && output.function.text() != ff.state_inverse)
                throw Error(char_path + ": output " + output.pin + " of a flip-flop must be " + ff.state + " or " +
                            ff.state_inverse + ", not '" + output.function.text() + "'");
        for (const auto& state : {ff.state, ff.state_inverse}) {
            int count = 0;
            for (const auto& output : cell.outputs) count += output.function.text() == state;
            if (count != 1) throw Error(char_path + ": state " + state + " needs exactly one output, not " + std::to_string(count));
        }
        cell.sequential = true;
    }

    // inputs in port order
    for (const auto& port : cell.ports) {
        if (is_supply_port(port) || cell.output(port)) continue;
        bool read = false;
        if (cell.sequential) {
            const auto& ff = cell.flip_flop;
            read = port == ff.clock || port == ff.data || port == ff.clear || port == ff.preset;
        }
        for (const auto& output : cell.outputs) {
            const auto& variables = output.function.variables();
            read = read || std::find(variables.begin(), variables.end(), port) != variables.end();
        }
        if (!read) throw Error(char_path + ": port " + port + " is neither an output nor read by a function");
        cell.inputs.push_back(port);
    }
    for (const auto& output : cell.outputs)
        for (const auto& variable : output.function.variables())
            if (std::find(cell.inputs.begin(), cell.inputs.end(), variable) == cell.inputs.end() &&
                !(cell.sequential && (variable == cell.flip_flop.state || variable == cell.flip_flop.state_inverse)))
                throw Error(char_path + ": function of " + output.pin + " reads " + variable +
                            ", which is not an input port");
    if (!cell.inputs.empty() && cell.drive.empty()) throw Error(char_path + ": a cell with inputs needs a drive");

    // area from the LEF abstract
    {
        std::istringstream in(read_file(lef_path));
        std::string line;
        while (std::getline(in, line)) {
            auto words = split_words(line);
            if (words.size() == 5 && words[0] == "SIZE" && words[2] == "BY") {
                double width = parse_number(words[1], lef_path, 0);
                double height = parse_number(words[3], lef_path, 0);
                cell.area_um2 = std::round(width * height * 1e6) / 1e6;
            }
        }
        if (!(cell.area_um2 > 0)) throw Error(lef_path + ": no SIZE");
    }
    return cell;
}

}  // namespace folsa
