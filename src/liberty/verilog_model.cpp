// Verilog models from Liberty

#include "liberty/verilog_model.h"

#include <algorithm>
#include <cctype>
#include <map>
#include <set>
#include <sstream>

#include "characterise/logic.h"
#include "util/error.h"

namespace folsa {

namespace {

bool is_identifier(const std::string& name) {
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_')) return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
    return true;
}

// Verilog binds & ahead of ^, unlike Liberty, so an operand gets parentheses
// unless it is a name, a constant, an inversion or the same operator.
std::string write_node(const Function::Node& node) {
    switch (node.op) {
        case 'v':
            return node.name;
        case 'c':
            return node.constant ? "1'b1" : "1'b0";
        case '!': {
            // Icarus cannot read ~~A, so a double inversion keeps its parentheses
            const Function::Node& inner = *node.left;
            bool simple = inner.op == 'v' || inner.op == 'c';
            return "~" + (simple ? write_node(inner) : "(" + write_node(inner) + ")");
        }
        default: {
            std::string written;
            for (const Function::Node* operand : {node.left.get(), node.right.get()}) {
                bool simple = operand->op == 'v' || operand->op == 'c' || operand->op == '!' || operand->op == node.op;
                if (!written.empty()) written += std::string(" ") + node.op + " ";
                written += simple ? write_node(*operand) : "(" + write_node(*operand) + ")";
            }
            return written;
        }
    }
}

// one table entry that a delay copies
struct Entry {
    std::string table;
    std::string value;
    size_t row = 0, column = 0;
    std::string where;  // variables, index values and units
};

struct Arc {
    std::string related, pin, sense;
    Entry rise, fall;
};

// a unit as the comment writes it: the name alone for a scale of 1
std::string unit_label(const std::string& scale, const std::string& name) {
    return scale == "1" ? name : "x " + scale + name;
}

std::string time_label(const LibertyFile& file) {
    std::string unit = file.library().text("time_unit");
    size_t letters = unit.find_first_not_of("0123456789");
    if (unit.empty() || letters == 0 || letters == std::string::npos)
        file.fail(file.library().line, "the library has no time_unit such as \"1ns\"");
    return unit_label(unit.substr(0, letters), unit.substr(letters));
}

std::string variable_unit(const LibertyFile& file, const std::string& variable, int line) {
    if (variable == "input_net_transition" || variable == "related_pin_transition" ||
        variable == "constrained_pin_transition")
        return time_label(file);
    if (variable == "total_output_net_capacitance") {
        const LibertyAttribute* unit = file.library().attribute("capacitive_load_unit");
        if (!unit || !unit->complex || unit->values.size() != 2)
            file.fail(file.library().line, "the library has no capacitive_load_unit (scale, unit)");
        return unit_label(unit->values[0].text, unit->values[1].text);
    }
    file.fail(line, "folsa verilog knows no unit for the table variable " + variable);
}

// digits after the point that a delay needs, or -1 when Verilog cannot take it as written
int decimals(const std::string& number) {
    size_t i = 0, whole = 0, fraction = 0;
    while (i < number.size() && std::isdigit(static_cast<unsigned char>(number[i]))) ++i, ++whole;
    if (i < number.size() && number[i] == '.') {
        ++i;
        while (i < number.size() && std::isdigit(static_cast<unsigned char>(number[i]))) ++i, ++fraction;
        if (fraction == 0) return -1;
    }
    if (whole == 0) return -1;
    long exponent = 0;
    if (i < number.size() && (number[i] == 'e' || number[i] == 'E')) {
        size_t start = ++i;
        if (i < number.size() && (number[i] == '+' || number[i] == '-')) ++i;
        size_t digits = 0;
        while (i < number.size() && std::isdigit(static_cast<unsigned char>(number[i]))) ++i, ++digits;
        if (digits == 0 || digits > 3) return -1;
        exponent = std::stol(number.substr(start));
    }
    if (i != number.size()) return -1;
    return static_cast<int>(std::max(0L, static_cast<long>(fraction) - exponent));
}

Entry middle_entry(const LibertyFile& file, const LibertyGroup& timing, const std::string& table_type,
                   const std::string& arc_title) {
    const LibertyGroup* group = nullptr;
    for (const auto* candidate : timing.children(table_type)) {
        if (group) file.fail(candidate->line, arc_title + " has a second " + table_type + " table");
        group = candidate;
    }
    if (!group) file.fail(timing.line, arc_title + " has no " + table_type + " table");
    LibertyTable table = file.table(*group);

    // take the middle of an odd count; an even count has no middle to take
    auto middle = [&](size_t count, const char* index_name) {
        if (count % 2 == 0)
            file.fail(group->line, table_type + " of " + arc_title + " has " + std::to_string(count) + " points along " +
                                       index_name + ", an even count with no middle entry");
        return count / 2;
    };
    Entry entry;
    entry.table = table_type;
    entry.row = middle(table.index_1.size(), "index_1");
    entry.column = middle(table.index_2.size(), "index_2");
    entry.value = table.values_text[entry.row][entry.column];
    if (decimals(entry.value) < 0)
        file.fail(group->line, table_type + " of " + arc_title + ": entry [" + std::to_string(entry.row) + "][" +
                                   std::to_string(entry.column) + "] = " + entry.value +
                                   " is not a delay that Verilog reads as written");
    entry.where = table.variable_1 + " " + table.index_1_text[entry.row] + " " +
                  variable_unit(file, table.variable_1, group->line) + ", " + table.variable_2 + " " +
                  table.index_2_text[entry.column] + " " + variable_unit(file, table.variable_2, group->line);
    return entry;
}

std::string timescale(const LibertyFile& file, int decimals_needed) {
    static const std::map<std::string, int> exponents = {{"s", 0},    {"ms", -3},  {"us", -6},
                                                        {"ns", -9},  {"ps", -12}, {"fs", -15}};
    std::string unit = file.library().text("time_unit");
    size_t letters = unit.find_first_not_of("0123456789");
    std::string scale = letters == std::string::npos ? unit : unit.substr(0, letters);
    auto suffix = letters == std::string::npos ? exponents.end() : exponents.find(unit.substr(letters));
    if ((scale != "1" && scale != "10" && scale != "100") || suffix == exponents.end())
        file.fail(file.library().line, "time_unit \"" + unit + "\" is not a Verilog time unit");
    int unit_exponent = suffix->second + static_cast<int>(scale.size()) - 1;

    // Keep the usual thousandth of the unit as precision, finer when a delay
    // has more digits, so that no delay is rounded by the simulator.
    int precision = std::min(unit_exponent - 3, unit_exponent - decimals_needed);
    if (precision < -15)
        file.fail(file.library().line, "a delay has more digits than a Verilog precision of 1fs can hold");
    int base = precision - ((precision % 3) + 3) % 3;
    std::string names[] = {"fs", "ps", "ns", "us", "ms", "s"};
    std::string precision_text = std::string(precision - base == 0 ? "1" : precision - base == 1 ? "10" : "100") +
                                 names[(base + 15) / 3];
    return "`timescale " + unit + " / " + precision_text;
}

}  // namespace

std::string verilog_expression(const std::string& function, const std::vector<std::string>& inputs,
                               const std::string& where) {
    Function parsed = [&] {
        try {
            return Function::parse(function);
        } catch (const Error& error) {
            throw Error(where + ": " + error.what());
        }
    }();
    for (const auto& variable : parsed.variables())
        if (std::find(inputs.begin(), inputs.end(), variable) == inputs.end())
            throw Error(where + ": function '" + function + "': '" + variable + "' is not an input pin of the cell");
    return write_node(parsed.root());
}

VerilogModel verilog_model(const LibertyFile& file, const LibertyGroup& cell) {
    std::string cell_name = cell.name();
    if (!is_identifier(cell_name)) file.fail(cell.line, "cell name '" + cell_name + "' is not a Verilog identifier");
    std::string library_name = file.library().name();

    // refuse groups whose behaviour a model would leave out
    for (const auto& group : cell.groups)
        if (group.type != "pg_pin" && group.type != "pin" && group.type != "leakage_power")
            file.fail(group.line, "cell " + cell_name + ": folsa verilog does not model a " + group.type + " group");

    // sort the ports: power, inputs, outputs, each in the Liberty's order
    std::vector<std::string> power, inputs, outputs;
    std::vector<const LibertyGroup*> output_pins;
    std::set<std::string> taken;
    auto take = [&](const LibertyGroup& group) {
        if (group.args.size() != 1 || !is_identifier(group.name()))
            file.fail(group.line, "cell " + cell_name + ": " + group.type + " must name one Verilog identifier");
        if (!taken.insert(group.name()).second)
            file.fail(group.line, "cell " + cell_name + ": " + group.name() + " is given twice");
        return group.name();
    };
    for (const auto* pin : cell.children("pg_pin")) power.push_back(take(*pin));
    for (const auto* pin : LibertyFile::pins(cell)) {
        std::string direction = pin->text("direction");
        if (direction == "input") {
            inputs.push_back(take(*pin));
        } else if (direction == "output") {
            outputs.push_back(take(*pin));
            output_pins.push_back(pin);
        } else {
            file.fail(pin->line, "cell " + cell_name + ": pin " + pin->name() + " has direction '" + direction +
                                     "', and folsa verilog models input and output pins only");
        }
    }

    // write each output's function as an expression of the inputs
    std::vector<std::string> assignments;
    for (const auto* pin : output_pins) {
        std::string where = file.path() + ":" + std::to_string(pin->line) + ": cell " + cell_name + " pin " + pin->name();
        if (pin->attribute("three_state")) throw Error(where + ": a three-state output is not modelled");
        const LibertyAttribute* function = pin->attribute("function");
        if (!function || function->complex) throw Error(where + ": the output has no function");
        assignments.push_back("    assign " + pin->name() + " = " +
                              verilog_expression(function->values[0].text, inputs, where) + ";\n");
    }

    // take each arc's delays from the middle of its tables
    std::vector<Arc> arcs;
    int decimals_needed = 0;
    for (const auto* pin : output_pins) {
        for (const auto* timing : LibertyFile::timings(*pin)) {
            std::string related = timing->text("related_pin");
            std::string arc_title = "cell " + cell_name + " arc " + related + " -> " + pin->name();
            if (std::find(inputs.begin(), inputs.end(), related) == inputs.end())
                file.fail(timing->line, "cell " + cell_name + " pin " + pin->name() + ": related_pin '" + related +
                                            "' is not one input pin of the cell");
            std::string type = timing->text("timing_type");
            if (!type.empty() && type != "combinational")
                file.fail(timing->line, arc_title + ": timing_type " + type + " is not modelled");
            for (const char* condition : {"when", "sdf_cond"})
                if (timing->attribute(condition))
                    file.fail(timing->line, arc_title + ": a conditional arc (" + condition + ") is not modelled");
            for (const auto& arc : arcs)
                if (arc.related == related && arc.pin == pin->name())
                    file.fail(timing->line, arc_title + " is given twice");
            Arc arc{related, pin->name(), timing->text("timing_sense"),
                    middle_entry(file, *timing, "cell_rise", arc_title),
                    middle_entry(file, *timing, "cell_fall", arc_title)};
            decimals_needed = std::max({decimals_needed, decimals(arc.rise.value), decimals(arc.fall.value)});
            arcs.push_back(arc);
        }
    }

    // write the header
    std::ostringstream verilog;
    verilog << "// " << cell_name << "\n";
    verilog << "// Written by folsa verilog from " << file.path() << " (library " << library_name
            << "); do not edit.\n";
    verilog << timescale(file, decimals_needed) << "\n";
    verilog << "`default_nettype none\n\n";

    // declare the ports, power first and only with USE_POWER_PINS
    bool signals = !inputs.empty() || !outputs.empty();
    verilog << "module " << cell_name << " (\n";
    if (!power.empty()) {
        verilog << "`ifdef USE_POWER_PINS\n";
        for (size_t i = 0; i < power.size(); ++i)
            verilog << (signals ? "    inout  wire " : "    inout wire ") << power[i]
                    << (signals || i + 1 < power.size() ? ",\n" : "\n");
        verilog << "`endif\n";
    }
    std::vector<std::string> ports;
    for (const auto& name : inputs) ports.push_back("    input  wire " + name);
    for (const auto& name : outputs) ports.push_back("    output wire " + name);
    for (size_t i = 0; i < ports.size(); ++i) verilog << ports[i] << (i + 1 < ports.size() ? ",\n" : "\n");
    verilog << ");\n";

    // assign the outputs
    for (const auto& line : assignments) verilog << line;

    // Path delays use the plain => for every arc, because Yosys reads +=>
    // and -=> only with read_verilog -specify; the sense is in the comment.
    if (!arcs.empty()) {
        verilog << "\n    specify\n";
        for (const auto& arc : arcs) {
            for (const Entry* entry : {&arc.rise, &arc.fall})
                verilog << "        // " << entry->table << "[" << entry->row << "][" << entry->column << "] of "
                        << cell_name << " " << arc.related << " -> " << arc.pin << " ("
                        << (arc.sense.empty() ? "no timing_sense" : arc.sense) << ") at " << entry->where
                        << " in library " << library_name << "\n";
            verilog << "        (" << arc.related << " => " << arc.pin << ") = (" << arc.rise.value << ", "
                    << arc.fall.value << ");\n";
        }
        verilog << "    endspecify\n";
    }
    verilog << "endmodule\n\n`default_nettype wire\n";
    return {verilog.str(), arcs.size()};
}

}  // namespace folsa
