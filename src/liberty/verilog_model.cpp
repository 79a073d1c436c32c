// Verilog models from Liberty

#include "liberty/verilog_model.h"

#include <algorithm>
#include <cctype>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <tuple>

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

// one table entry that a delay or limit copies
struct Entry {
    std::string table;
    std::string value;
    size_t row = 0, column = 0;
    bool one_dimensional = false;
    std::string where;        // variables, index values and units
    std::string description;  // the timing_type, where it is not the line's
};

// one line of the specify block with the entries it copies
struct SpecifyLine {
    std::string related, pin, description;
    std::vector<Entry> entries;
    std::string text;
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
    if (number.size() > 1 && number[0] == '-' && number[1] != '-') return decimals(number.substr(1));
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

// the middle entry of a table; a limit may be negative, a delay or width may not
Entry middle_entry(const LibertyFile& file, const LibertyGroup& timing, const std::string& table_type,
                   const std::string& arc_title, const std::string& noun = "delay") {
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
    entry.one_dimensional = table.one_dimensional();
    entry.row = middle(table.index_1.size(), "index_1");
    entry.column = entry.one_dimensional ? 0 : middle(table.index_2.size(), "index_2");
    entry.value = table.values_text[entry.row][entry.column];
    std::string position = "[" + std::to_string(entry.row) + "]" +
                           (entry.one_dimensional ? "" : "[" + std::to_string(entry.column) + "]");
    bool negative = !entry.value.empty() && entry.value[0] == '-';
    if (decimals(entry.value) < 0 || (negative && noun != "limit"))
        file.fail(group->line, table_type + " of " + arc_title + ": entry " + position + " = " + entry.value +
                                   " is not a " + noun + " that Verilog reads as written");
    entry.where = table.variable_1 + " " + table.index_1_text[entry.row] + " " +
                  variable_unit(file, table.variable_1, group->line);
    if (!entry.one_dimensional)
        entry.where += ", " + table.variable_2 + " " + table.index_2_text[entry.column] + " " +
                       variable_unit(file, table.variable_2, group->line);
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
        if (group.type != "pg_pin" && group.type != "pin" && group.type != "leakage_power" && group.type != "ff")
            file.fail(group.line, "cell " + cell_name + ": folsa verilog does not model a " + group.type + " group");
    std::optional<LibertyFlipFlop> ff = file.flip_flop(cell);

    // sort the ports: power, inputs, outputs, each in the Liberty's order
    std::vector<std::string> power, inputs, outputs;
    std::vector<const LibertyGroup*> input_pins, output_pins;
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
            input_pins.push_back(pin);
        } else if (direction == "output") {
            outputs.push_back(take(*pin));
            output_pins.push_back(pin);
        } else {
            file.fail(pin->line, "cell " + cell_name + ": pin " + pin->name() + " has direction '" + direction +
                                     "', and folsa verilog models input and output pins only");
        }
    }

    // write the flip-flop, whose states the outputs may name
    std::vector<std::string> names = inputs;
    std::string sequential, clock, next_state;
    std::map<std::string, std::string> assert_edges;  // pin -> the edge that asserts its clear or preset
    std::map<std::string, bool> asserted_state;     // pin -> the state IQ that its clear or preset gives
    if (ff) {
        std::string title = "cell " + cell_name + ": ff (" + ff->state + ", " + ff->state_inverted + ")";
        int ff_line = ff->group->line;
        for (const auto& state : {ff->state, ff->state_inverted}) {
            if (!is_identifier(state)) file.fail(ff_line, title + ": " + state + " is not a Verilog identifier");
            if (!taken.insert(state).second) file.fail(ff_line, title + ": " + state + " is also a port");
            names.push_back(state);
        }
        for (const char* net : {"clear", "preset", "clear_alone", "preset_alone", "next_state"})
            if (!taken.insert(net).second)
                file.fail(ff_line, title + ": the model's own net " + net + " has the name of a port or state");

        // take the clock as one input pin, marked as a clock
        Function clocked_on = Function::parse(ff->clocked_on);
        clock = ff->clocked_on;
        auto clock_pin = std::find_if(input_pins.begin(), input_pins.end(),
                                      [&](const LibertyGroup* pin) { return pin->name() == clock; });
        if (clocked_on.root().op != 'v' || clock_pin == input_pins.end())
            file.fail(ff->group->attribute("clocked_on")->line,
                      title + ": clocked_on \"" + ff->clocked_on +
                          "\" is not one input pin, and folsa verilog models flip-flops clocked on a rising pin");
        if ((*clock_pin)->text("clock") != "true")
            file.fail((*clock_pin)->line, title + ": the clock pin " + clock + " has no clock : \"true\"");
        std::string where = file.path() + ":" + std::to_string(ff->group->attribute("next_state")->line) + ": " + title;
        next_state = verilog_expression(ff->next_state, names, where + " next_state");

        // find the edge of each pin that asserts clear or preset
        std::string clear, preset;
        for (const auto& [control, text, state] :
             {std::tuple<std::string, std::string, bool>{"clear", ff->clear, false}, {"preset", ff->preset, true}}) {
            if (text.empty()) continue;
            const LibertyAttribute* attribute = ff->group->attribute(control);
            std::string written = verilog_expression(text, inputs, file.path() + ":" + std::to_string(attribute->line) +
                                                                       ": " + title + " " + control);
            (control == "clear" ? clear : preset) = written;
            Function function = Function::parse(text);
            const Function::Node& root = function.root();
            if (root.op == 'v' || (root.op == '!' && root.left->op == 'v')) {
                std::string pin = root.op == 'v' ? root.name : root.left->name;
                assert_edges[pin] = root.op == 'v' ? "posedge" : "negedge";
                asserted_state[pin] = state;
            }
        }

        // Each state follows clear or preset alone, so releasing one of the
        // two leaves the state of the other, as in the cell. Both asserted
        // give clear_preset_var; a control at x makes the state x.
        std::ostringstream block;
        if (!clear.empty()) block << "    wire clear = " << clear << ";\n";
        if (!preset.empty()) block << "    wire preset = " << preset << ";\n";
        bool both = !clear.empty() && !preset.empty();
        if (both) block << "    wire clear_alone = clear & ~preset;\n    wire preset_alone = preset & ~clear;\n";
        block << "    wire next_state = " << next_state << ";\n";
        block << "    reg " << ff->state << ", " << ff->state_inverted << ";\n";
        std::string released = both ? "~clear & ~preset" : !clear.empty() ? "~clear" : !preset.empty() ? "~preset" : "";
        for (const auto& [state, var, clear_value, variable] :
             {std::tuple<std::string, std::string, char, const char*>{ff->state, ff->clear_preset_var1, '0',
                                                                      "clear_preset_var1"},
              {ff->state_inverted, ff->clear_preset_var2, '1', "clear_preset_var2"}}) {
            char preset_value = clear_value == '0' ? '1' : '0';
            std::string next = state == ff->state ? "next_state" : "~next_state";
            std::vector<std::pair<std::string, char>> controls;  // in priority order
            if (both) {
                if (var != "L" && var != "H")
                    file.fail(ff->group->attribute(variable)->line,
                              title + ": " + variable + " " + var + " is not modelled; folsa verilog models L and H");
                char both_value = var == "L" ? '0' : '1';
                if (both_value == clear_value)
                    controls = {{"clear", clear_value}, {"preset_alone", preset_value}};
                else
                    controls = {{"preset", preset_value}, {"clear_alone", clear_value}};
            } else if (!clear.empty()) {
                controls = {{"clear", clear_value}};
            } else if (!preset.empty()) {
                controls = {{"preset", preset_value}};
            }
            block << "\n    always @(posedge " << clock;
            for (const auto& control : controls) block << " or posedge " << control.first;
            block << ")\n";
            for (size_t i = 0; i < controls.size(); ++i)
                block << (i == 0 ? "        if (" : "        else if (") << controls[i].first << ") " << state
                      << " <= 1'b" << controls[i].second << ";\n";
            if (controls.empty()) {
                block << "        " << state << " <= " << next << ";\n";
            } else {
                block << "        else if (" << released << ") " << state << " <= " << next << ";\n";
                block << "        else " << state << " <= 1'bx;\n";
            }
        }
        sequential = block.str();
    }

    // write each output's function as an expression of the inputs, or of the states
    std::vector<std::string> assignments;
    for (const auto* pin : output_pins) {
        std::string where = file.path() + ":" + std::to_string(pin->line) + ": cell " + cell_name + " pin " + pin->name();
        if (pin->attribute("three_state")) throw Error(where + ": a three-state output is not modelled");
        const LibertyAttribute* function = pin->attribute("function");
        if (!function || function->complex) throw Error(where + ": the output has no function");
        assignments.push_back("    assign " + pin->name() + " = " +
                              verilog_expression(function->values[0].text, names, where) + ";\n");
    }

    // take each figure from the middle of its table
    std::vector<SpecifyLine> paths, checks, widths;
    size_t arcs = 0;
    std::set<std::pair<std::string, std::string>> seen;
    auto comment_of = [&](const SpecifyLine& line, const Entry& entry) {
        std::string position = "[" + std::to_string(entry.row) + "]" +
                               (entry.one_dimensional ? "" : "[" + std::to_string(entry.column) + "]");
        std::string description = entry.description.empty() ? line.description : entry.description;
        return "        // " + entry.table + position + " of " + cell_name + " " + line.related + " -> " + line.pin +
               " (" + description + ") at " + entry.where + " in library " + library_name + "\n";
    };
    for (const auto* pin : output_pins) {
        for (const auto* timing : LibertyFile::timings(*pin)) {
            std::string related = timing->text("related_pin");
            std::string type = timing->text("timing_type");
            std::string arc_title = "cell " + cell_name + " arc " + related + " -> " + pin->name();
            if (std::find(inputs.begin(), inputs.end(), related) == inputs.end())
                file.fail(timing->line, "cell " + cell_name + " pin " + pin->name() + ": related_pin '" + related +
                                            "' is not one input pin of the cell");
            if (file.timing_kind(*timing) != TimingKind::delay)
                file.fail(timing->line, arc_title + ": timing_type " + type + " belongs on an input pin");
            for (const char* condition : {"when", "sdf_cond"})
                if (timing->attribute(condition))
                    file.fail(timing->line, arc_title + ": a conditional arc (" + condition + ") is not modelled");
            if (!seen.insert({related, pin->name()}).second) file.fail(timing->line, arc_title + " is given twice");
            std::string sense = timing->text("timing_sense");
            ++arcs;

            // a combinational path, as before flip-flops
            if (type.empty() || type == "combinational") {
                SpecifyLine line{related, pin->name(), sense.empty() ? "no timing_sense" : sense, {}, ""};
                line.entries = {middle_entry(file, *timing, "cell_rise", arc_title),
                                middle_entry(file, *timing, "cell_fall", arc_title)};
                line.text = "(" + related + " => " + pin->name() + ") = (" + line.entries[0].value + ", " +
                            line.entries[1].value + ");";
                paths.push_back(line);
                continue;
            }
            if (!ff) file.fail(timing->line, arc_title + ": timing_type " + type + " needs an ff group in the cell");
            SpecifyLine line{related, pin->name(), type + ", " + (sense.empty() ? "no timing_sense" : sense), {}, ""};

            // the clock edge, with both delays
            if (type == "rising_edge") {
                if (related != clock)
                    file.fail(timing->line, arc_title + ": rising_edge from " + related + ", which is not clocked_on");
                line.entries = {middle_entry(file, *timing, "cell_rise", arc_title),
                                middle_entry(file, *timing, "cell_fall", arc_title)};
                line.text = "(posedge " + related + " => (" + pin->name() + " : " + next_state + ")) = (" +
                            line.entries[0].value + ", " + line.entries[1].value + ");";
                paths.push_back(line);
                continue;
            }

            // clear or preset, with the one delay of the edge it causes
            auto edge = assert_edges.find(related);
            if (edge == assert_edges.end())
                file.fail(timing->line, arc_title + ": timing_type " + type + ", but " + related +
                                            " is not the one pin of the ff's clear or preset");
            std::map<std::string, bool> state_values = {{ff->state, asserted_state[related]},
                                                        {ff->state_inverted, !asserted_state[related]}};
            Function output = Function::parse(pin->text("function"));
            for (const auto& variable : output.variables())
                if (!state_values.count(variable))
                    file.fail(pin->line, arc_title + ": the function of " + pin->name() +
                                             " names an input, so the edge that " + related + " causes is not known");
            bool rises = output.evaluate(state_values);
            if (rises != (type == "preset"))
                file.fail(timing->line, arc_title + ": timing_type " + type + ", but " + related + " takes " +
                                            pin->name() + (rises ? " high" : " low"));
            line.entries = {middle_entry(file, *timing, rises ? "cell_rise" : "cell_fall", arc_title)};
            line.text = "(" + edge->second + " " + related + " => (" + pin->name() + " : " + related + ")) = " +
                        line.entries[0].value + ";";
            paths.push_back(line);
        }
    }

    // pair setup with hold and recovery with removal, for each edge of the constrained pin
    for (const auto* pin : input_pins) {
        std::map<std::string, const LibertyGroup*> by_type;
        for (const auto* timing : LibertyFile::timings(*pin)) {
            std::string type = timing->text("timing_type");
            std::string related = timing->text("related_pin");
            std::string arc_title = "cell " + cell_name + " arc " + related + " -> " + pin->name();
            if (file.timing_kind(*timing) == TimingKind::delay)
                file.fail(timing->line, arc_title + ": an input pin holds only constraints, not timing_type " +
                                            (type.empty() ? "combinational" : type));
            if (!ff) file.fail(timing->line, arc_title + ": timing_type " + type + " needs an ff group in the cell");
            for (const char* condition : {"when", "sdf_cond"})
                if (timing->attribute(condition))
                    file.fail(timing->line, arc_title + ": a conditional check (" + condition + ") is not modelled");
            if (!by_type.emplace(type, timing).second) file.fail(timing->line, arc_title + ": " + type + " is given twice");
            ++arcs;

            // the width of a pulse of the pin itself
            if (type == "min_pulse_width") {
                if (related != pin->name())
                    file.fail(timing->line, arc_title + ": min_pulse_width must relate the pin to itself");
                for (const char* table : {"rise_constraint", "fall_constraint"}) {
                    if (timing->children(table).empty()) continue;
                    SpecifyLine line{related, pin->name(), type, {middle_entry(file, *timing, table, arc_title, "width")},
                                     ""};
                    line.text = std::string("$width(") + (table[0] == 'r' ? "posedge " : "negedge ") + pin->name() +
                                ", " + line.entries[0].value + ");";
                    widths.push_back(line);
                }
                continue;
            }
            if (related != clock)
                file.fail(timing->line, arc_title + ": " + type + " against " + related + ", which is not clocked_on");
        }
        for (const auto& [first, second, task] : {std::tuple<std::string, std::string, std::string>{
                                                      "setup_rising", "hold_rising", "$setuphold"},
                                                  {"recovery_rising", "removal_rising", "$recrem"}}) {
            auto one = by_type.find(first), other = by_type.find(second);
            if (one == by_type.end() && other == by_type.end()) continue;
            if (one == by_type.end() || other == by_type.end()) {
                const LibertyGroup* given = one == by_type.end() ? other->second : one->second;
                file.fail(given->line, "cell " + cell_name + " pin " + pin->name() + ": " + first + " and " + second +
                                           " are modelled only together, as " + task);
            }
            for (const char* table : {"rise_constraint", "fall_constraint"}) {
                bool in_one = !one->second->children(table).empty(), in_other = !other->second->children(table).empty();
                if (!in_one && !in_other) continue;
                if (in_one != in_other)
                    file.fail((in_one ? other : one)->second->line,
                              "cell " + cell_name + " pin " + pin->name() + ": " + table + " is in only one of " +
                                  first + " and " + second);
                std::string arc_title = "cell " + cell_name + " arc " + clock + " -> " + pin->name();
                SpecifyLine line{clock, pin->name(), "",
                                 {middle_entry(file, *one->second, table, arc_title + " (" + first + ")", "limit"),
                                  middle_entry(file, *other->second, table, arc_title + " (" + second + ")", "limit")},
                                 ""};
                line.entries[0].description = first;
                line.entries[1].description = second;
                std::string data = std::string(table[0] == 'r' ? "posedge " : "negedge ") + pin->name();
                line.text = task + "(" + (task == "$setuphold" ? "posedge " + clock + ", " + data
                                                                : data + ", posedge " + clock) +
                            ", " + line.entries[0].value + ", " + line.entries[1].value + ");";
                checks.push_back(line);
            }
        }
    }

    int decimals_needed = 0;
    for (const auto* group : {&paths, &checks, &widths})
        for (const auto& line : *group)
            for (const auto& entry : line.entries) decimals_needed = std::max(decimals_needed, decimals(entry.value));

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

    // write the flip-flop, then assign the outputs
    if (!sequential.empty()) verilog << sequential << "\n";
    for (const auto& line : assignments) verilog << line;

    // Path delays use the plain => for every arc, because Yosys reads +=>
    // and -=> only with read_verilog -specify; the sense is in the comment.
    // Yosys reads no $width at all, so the widths stand outside its view.
    if (!paths.empty() || !checks.empty() || !widths.empty()) {
        verilog << "\n    specify\n";
        for (const auto* group : {&paths, &checks}) {
            for (const auto& line : *group) {
                for (const auto& entry : line.entries) verilog << comment_of(line, entry);
                verilog << "        " << line.text << "\n";
            }
        }
        if (!widths.empty()) {
            verilog << "`ifndef YOSYS\n";
            for (const auto& line : widths) verilog << comment_of(line, line.entries[0]) << "        " << line.text << "\n";
            verilog << "`endif\n";
        }
        verilog << "    endspecify\n";
    }
    verilog << "endmodule\n\n`default_nettype wire\n";
    return {verilog.str(), arcs};
}

}  // namespace folsa
