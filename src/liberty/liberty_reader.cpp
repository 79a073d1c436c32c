// Liberty reader

#include "liberty/liberty_reader.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <map>
#include <set>

#include "characterise/logic.h"
#include "util/error.h"
#include "util/text.h"

namespace folsa {

namespace {

struct LibertyToken {
    enum Kind { word, string, symbol, end } kind = end;
    std::string text;
    int line = 0;
    size_t offset = 0;
};

bool is_word_character(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '-' || c == '+';
}

std::vector<LibertyToken> tokenize(const std::string& text, const std::string& path) {
    std::vector<LibertyToken> tokens;
    int line = 1;
    size_t i = 0;
    while (i < text.size()) {
        char c = text[i];

        // skip blanks and count lines
        if (c == '\n') ++line;
        if (c == ' ' || c == '\t' || c == '\r' || c == '\n') {
            ++i;
            continue;
        }

        // join a continued line; the backslash must end its line
        if (c == '\\') {
            size_t after = i + 1;
            while (after < text.size() && (text[after] == ' ' || text[after] == '\t' || text[after] == '\r')) ++after;
            if (after < text.size() && text[after] != '\n')
                throw SourceError(path, line, "a backslash is not at the end of its line");
            i = after;
            continue;
        }

        // skip a comment
        if (c == '/' && i + 1 < text.size() && text[i + 1] == '*') {
            size_t close = text.find("*/", i + 2);
            if (close == std::string::npos) throw SourceError(path, line, "comment is not closed");
            for (size_t k = i; k < close; ++k)
                if (text[k] == '\n') ++line;
            i = close + 2;
            continue;
        }

        // read a quoted string, which stays on one line
        if (c == '"') {
            size_t close = i + 1;
            while (close < text.size() && text[close] != '"' && text[close] != '\n' && text[close] != '\\') ++close;
            if (close < text.size() && text[close] == '\\')
                throw SourceError(path, line, "a backslash inside a string is not read");
            if (close >= text.size() || text[close] != '"')
                throw SourceError(path, line, "string is not closed on its line");
            tokens.push_back({LibertyToken::string, text.substr(i + 1, close - i - 1), line, i});
            i = close + 1;
            continue;
        }

        // read punctuation
        if (std::string("(){}:;,").find(c) != std::string::npos) {
            tokens.push_back({LibertyToken::symbol, std::string(1, c), line, i});
            ++i;
            continue;
        }

        // read a name or an unquoted value
        if (!is_word_character(c)) throw SourceError(path, line, std::string("unexpected character '") + c + "'");
        size_t start = i;
        while (i < text.size() && is_word_character(text[i])) ++i;
        tokens.push_back({LibertyToken::word, text.substr(start, i - start), line, start});
    }
    tokens.push_back({LibertyToken::end, "", line, text.size()});
    return tokens;
}

// the group a known group type must sit in, so that a missing brace is found where it is missing
const std::map<std::string, std::vector<std::string>>& parent_types() {
    static const std::map<std::string, std::vector<std::string>> parents = {
        {"cell", {"library"}},
        {"lu_table_template", {"library"}},
        {"power_lut_template", {"library"}},
        {"operating_conditions", {"library"}},
        {"pin", {"cell", "bus", "bundle"}},
        {"pg_pin", {"cell"}},
        {"leakage_power", {"cell"}},
        {"ff", {"cell"}},
        {"timing", {"pin", "bus", "bundle"}},
        {"internal_power", {"pin", "bus", "bundle"}},
        {"cell_rise", {"timing"}},
        {"cell_fall", {"timing"}},
        {"rise_transition", {"timing"}},
        {"fall_transition", {"timing"}},
        {"rise_constraint", {"timing"}},
        {"fall_constraint", {"timing"}},
        {"rise_power", {"internal_power"}},
        {"fall_power", {"internal_power"}},
    };
    return parents;
}

std::string describe(const LibertyToken& token) {
    if (token.kind == LibertyToken::end) return "the end of the file";
    if (token.kind == LibertyToken::string) return "\"" + token.text + "\"";
    return "'" + token.text + "'";
}

std::string group_title(const LibertyGroup& group) {
    return group.args.empty() ? group.type : group.type + " (" + group.name() + ")";
}

class Parser {
public:
    Parser(std::vector<LibertyToken> tokens, const std::string& path) : tokens_(std::move(tokens)), path_(path) {}

    LibertyGroup library() {
        const LibertyToken& first = peek();
        if (first.kind != LibertyToken::word || first.text != "library")
            fail(first.line, "expected the library group, found " + describe(first));
        LibertyGroup top;
        statement(top);
        if (top.groups.empty()) fail(first.line, "library is not a group");
        if (peek().kind != LibertyToken::end) {
            if (peek().kind == LibertyToken::symbol && peek().text == "}") fail(peek().line, "'}' closes no group");
            fail(peek().line, describe(peek()) + " follows the library group, which closed on line " +
                                  std::to_string(top.groups[0].end_line));
        }
        return top.groups[0];
    }

private:
    const LibertyToken& peek() const { return tokens_[at_]; }
    LibertyToken next() {
        LibertyToken token = tokens_[at_];
        if (at_ + 1 < tokens_.size()) ++at_;
        return token;
    }
    bool is_symbol(const char* symbol) const {
        return peek().kind == LibertyToken::symbol && peek().text == symbol;
    }
    [[noreturn]] void fail(int line, const std::string& message) const { throw SourceError(path_, line, message); }

    LibertyValue value(const std::string& owner, int line) {
        const LibertyToken& token = peek();
        if (token.kind != LibertyToken::word && token.kind != LibertyToken::string)
            fail(line, "expected a value for " + owner + ", found " + describe(token));
        LibertyToken taken = next();
        return {taken.text, taken.kind == LibertyToken::string, taken.line};
    }

    // read one attribute or group into parent; the file's top has a parent without a type
    void statement(LibertyGroup& parent) {
        const LibertyToken name = next();
        if (name.kind != LibertyToken::word) fail(name.line, "expected an attribute or group name, found " + describe(name));

        // read a simple attribute
        if (is_symbol(":")) {
            next();
            LibertyAttribute attribute{name.text, {value(name.text, name.line)}, false, name.line};
            if (!is_symbol(";"))
                fail(name.line, "expected a semicolon after the value of " + name.text + ", found " + describe(peek()));
            next();
            parent.attributes.push_back(attribute);
            return;
        }

        // read the arguments
        if (!is_symbol("(")) fail(name.line, "expected ':' or '(' after '" + name.text + "', found " + describe(peek()));
        next();
        std::vector<LibertyValue> args;
        if (!is_symbol(")")) {
            args.push_back(value(name.text, name.line));
            while (is_symbol(",")) {
                next();
                args.push_back(value(name.text, name.line));
            }
        }
        if (!is_symbol(")")) fail(peek().line, "expected ',' or ')' in " + name.text + " (...), found " + describe(peek()));
        next();

        // keep a complex attribute
        if (is_symbol(";")) {
            next();
            parent.attributes.push_back({name.text, args, true, name.line});
            return;
        }

        // check where a known group sits
        if (!is_symbol("{")) fail(peek().line, "expected ';' or '{' after " + name.text + " (...), found " + describe(peek()));
        next();
        LibertyGroup group;
        group.type = name.text;
        group.args = args;
        group.line = name.line;
        group.begin = name.offset;
        auto parents = parent_types().find(group.type);
        if (!parent.type.empty() && parents != parent_types().end()) {
            bool placed = false;
            for (const auto& type : parents->second) placed = placed || type == parent.type;
            if (!placed)
                fail(group.line, "group " + group_title(group) + " cannot sit inside " + group_title(parent) +
                                     " of line " + std::to_string(parent.line) + ", so a '}' is missing above");
        }

        // read the body up to its closing brace
        while (!is_symbol("}")) {
            if (peek().kind == LibertyToken::end)
                fail(group.line, "group " + group_title(group) + " is not closed by the end of the file");
            statement(group);
        }
        LibertyToken close = next();
        group.end = close.offset + 1;
        group.end_line = close.line;
        parent.groups.push_back(std::move(group));
    }

    std::vector<LibertyToken> tokens_;
    size_t at_ = 0;
    std::string path_;
};

std::vector<std::string> split_row(const LibertyValue& row) {
    std::vector<std::string> entries;
    size_t start = 0;
    while (true) {
        size_t comma = row.text.find(',', start);
        std::string entry = row.text.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        size_t first = entry.find_first_not_of(" \t");
        size_t last = entry.find_last_not_of(" \t");
        entries.push_back(first == std::string::npos ? "" : entry.substr(first, last - first + 1));
        if (comma == std::string::npos) break;
        start = comma + 1;
    }
    return entries;
}

}  // namespace

std::string LibertyGroup::name() const { return args.empty() ? "" : args[0].text; }

const LibertyAttribute* LibertyGroup::attribute(const std::string& attribute_name) const {
    for (const auto& attribute : attributes)
        if (attribute.name == attribute_name) return &attribute;
    return nullptr;
}

std::string LibertyGroup::text(const std::string& attribute_name) const {
    const LibertyAttribute* found = attribute(attribute_name);
    return found && !found->complex && !found->values.empty() ? found->values[0].text : "";
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& group_type) const {
    std::vector<const LibertyGroup*> found;
    for (const auto& group : groups)
        if (group.type == group_type) found.push_back(&group);
    return found;
}

const LibertyGroup* LibertyGroup::child(const std::string& group_type, const std::string& group_name) const {
    for (const auto& group : groups)
        if (group.type == group_type && group.name() == group_name) return &group;
    return nullptr;
}

bool parse_liberty_number(const std::string& text, double& value) {
    size_t i = 0;
    if (i < text.size() && (text[i] == '+' || text[i] == '-')) ++i;
    size_t digits = 0;
    while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) ++i, ++digits;
    if (i < text.size() && text[i] == '.') {
        ++i;
        while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) ++i, ++digits;
    }
    if (digits == 0) return false;
    if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
        ++i;
        if (i < text.size() && (text[i] == '+' || text[i] == '-')) ++i;
        size_t exponent_digits = 0;
        while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) ++i, ++exponent_digits;
        if (exponent_digits == 0) return false;
    }
    if (i != text.size()) return false;
    value = std::strtod(text.c_str(), nullptr);
    return true;
}

LibertyFile LibertyFile::read(const std::string& path) { return parse(read_file(path), path); }

LibertyFile LibertyFile::parse(const std::string& text, const std::string& path) {
    LibertyFile file;
    file.path_ = path;
    file.text_ = text;
    file.library_ = Parser(tokenize(text, path), path).library();
    for (const LibertyGroup* cell : file.cells()) file.check_cell(*cell);
    return file;
}

void LibertyFile::fail(int line, const std::string& message) const { throw SourceError(path_, line, message); }

std::vector<const LibertyGroup*> LibertyFile::cells() const { return library_.children("cell"); }

std::vector<const LibertyGroup*> LibertyFile::pins(const LibertyGroup& cell) { return cell.children("pin"); }

std::vector<const LibertyGroup*> LibertyFile::timings(const LibertyGroup& pin) { return pin.children("timing"); }

LibertyTable LibertyFile::table(const LibertyGroup& table_group) const {
    LibertyTable table;
    table.line = table_group.line;
    table.template_name = table_group.name();
    std::string title = table_group.type + " (" + table.template_name + ")";

    // find the template by name among every kind of table template
    const LibertyGroup* found = nullptr;
    for (const auto& group : library_.groups) {
        bool is_template = group.type.size() > 9 && group.type.compare(group.type.size() - 9, 9, "_template") == 0;
        if (!is_template || group.name() != table.template_name) continue;
        if (found)
            fail(table.line, title + ": template " + table.template_name + " is given on lines " +
                                 std::to_string(found->line) + " and " + std::to_string(group.line));
        found = &group;
    }
    if (!found) fail(table.line, title + ": no table template named '" + table.template_name + "' in the library");
    table.variable_1 = found->text("variable_1");
    table.variable_2 = found->text("variable_2");
    if (table.variable_1.empty())
        fail(table.line, title + ": template " + table.template_name + " on line " + std::to_string(found->line) +
                             " has no variable_1");

    // read the indices, the table's own or else the template's
    auto read_index = [&](const char* index_name, std::vector<double>& numbers, std::vector<std::string>& texts) {
        const LibertyAttribute* index = table_group.attribute(index_name);
        if (!index) index = found->attribute(index_name);
        if (!index) fail(table.line, title + " has no " + index_name + " and neither has its template");
        if (!index->complex || index->values.size() != 1)
            fail(index->line, std::string(index_name) + " must be one quoted list of numbers");
        for (const auto& entry : split_row(index->values[0])) {
            double number;
            if (!parse_liberty_number(entry, number))
                fail(index->line, std::string(index_name) + ": '" + entry + "' is not a number");
            numbers.push_back(number);
            texts.push_back(entry);
        }
    };
    read_index("index_1", table.index_1, table.index_1_text);
    if (!table.one_dimensional()) {
        read_index("index_2", table.index_2, table.index_2_text);
    } else if (const LibertyAttribute* index = table_group.attribute("index_2")) {
        fail(index->line, title + ": template " + table.template_name + " has one variable, so the table has no index_2");
    } else if (found->attribute("index_2")) {
        fail(found->line, "template " + table.template_name + " has index_2 but no variable_2");
    }

    // read the values, one quoted row for each point of index_1, or one row along it
    const LibertyAttribute* values = table_group.attribute("values");
    if (!values || !values->complex) fail(table.line, title + " has no values");
    size_t rows = table.one_dimensional() ? 1 : table.index_1.size();
    size_t columns = table.one_dimensional() ? table.index_1.size() : table.index_2.size();
    const char* along = table.one_dimensional() ? "index_1" : "index_2";
    if (values->values.size() != rows)
        fail(values->line, title + ": values has " + std::to_string(values->values.size()) + " rows but " +
                               (table.one_dimensional() ? std::string("a table of one index has 1")
                                                        : "index_1 has " + std::to_string(rows) + " points"));
    for (const auto& row : values->values) {
        if (!row.quoted) fail(row.line, title + ": a row of values is not a quoted list");
        std::vector<std::string> texts = split_row(row);
        if (texts.size() != columns)
            fail(row.line, title + ": a row of values has " + std::to_string(texts.size()) + " entries but " + along +
                               " has " + std::to_string(columns) + " points");
        std::vector<double> numbers;
        for (const auto& entry : texts) {
            double number;
            if (!parse_liberty_number(entry, number))
                fail(row.line, title + ": '" + entry + "' in values is not a number");
            numbers.push_back(number);
        }
        if (table.one_dimensional()) {
            for (size_t i = 0; i < texts.size(); ++i) {
                table.values.push_back({numbers[i]});
                table.values_text.push_back({texts[i]});
            }
        } else {
            table.values.push_back(numbers);
            table.values_text.push_back(texts);
        }
    }
    return table;
}

namespace {

const std::map<std::string, TimingKind>& timing_kinds() {
    static const std::map<std::string, TimingKind> kinds = {
        {"combinational", TimingKind::delay},       {"rising_edge", TimingKind::delay},
        {"preset", TimingKind::delay},              {"clear", TimingKind::delay},
        {"setup_rising", TimingKind::constraint},   {"hold_rising", TimingKind::constraint},
        {"recovery_rising", TimingKind::constraint}, {"removal_rising", TimingKind::constraint},
        {"min_pulse_width", TimingKind::width},
    };
    return kinds;
}

bool is_constraint_table(const std::string& type) { return type == "rise_constraint" || type == "fall_constraint"; }

bool is_delay_table(const std::string& type) {
    return type == "cell_rise" || type == "cell_fall" || type == "rise_transition" || type == "fall_transition";
}

}  // namespace

TimingKind LibertyFile::timing_kind(const LibertyGroup& timing) const {
    const LibertyAttribute* type = timing.attribute("timing_type");
    if (!type) return TimingKind::delay;
    std::string text = timing.text("timing_type");
    auto found = timing_kinds().find(text);
    if (found == timing_kinds().end()) {
        std::string known;
        for (const auto& [name, kind] : timing_kinds()) known += (known.empty() ? "" : ", ") + name;
        fail(type->line, "timing_type '" + text + "' is not one that folsa reads (" + known + ")");
    }
    return found->second;
}

std::optional<LibertyFlipFlop> LibertyFile::flip_flop(const LibertyGroup& cell) const {
    auto groups = cell.children("ff");
    if (groups.empty()) return std::nullopt;
    if (groups.size() > 1)
        fail(groups[1]->line, "cell " + cell.name() + " has a second ff group, after line " +
                                  std::to_string(groups[0]->line));
    const LibertyGroup& group = *groups[0];
    std::string title = "cell " + cell.name() + ": ff";

    // name the two state variables
    auto is_name = [](const std::string& name) {
        if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_')) return false;
        return std::all_of(name.begin(), name.end(),
                           [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
    };
    if (group.args.size() != 2 || !is_name(group.args[0].text) || !is_name(group.args[1].text) ||
        group.args[0].text == group.args[1].text)
        fail(group.line, title + " must name two different state variables, such as ff (\"IQ\", \"IQ_N\")");
    LibertyFlipFlop ff;
    ff.state = group.args[0].text;
    ff.state_inverted = group.args[1].text;
    ff.group = &group;
    title += " (" + ff.state + ", " + ff.state_inverted + ")";
    if (!group.groups.empty())
        fail(group.groups[0].line, title + " holds a " + group.groups[0].type + " group, which is not read");

    // take each attribute once; anything else is not read
    std::set<std::string> pin_names, inputs;
    for (const auto* pin : pins(cell)) {
        pin_names.insert(pin->name());
        if (pin->text("direction") == "input") inputs.insert(pin->name());
    }
    if (pin_names.count(ff.state) || pin_names.count(ff.state_inverted))
        fail(group.line, title + ": a state variable has the name of a pin");
    std::map<std::string, std::string*> fields = {
        {"clocked_on", &ff.clocked_on}, {"next_state", &ff.next_state},
        {"clear", &ff.clear},           {"preset", &ff.preset},
        {"clear_preset_var1", &ff.clear_preset_var1}, {"clear_preset_var2", &ff.clear_preset_var2},
    };
    std::set<std::string> seen;
    for (const auto& attribute : group.attributes) {
        auto field = fields.find(attribute.name);
        if (field == fields.end())
            fail(attribute.line, title + ": attribute " + attribute.name + " is not read");
        if (!seen.insert(attribute.name).second) fail(attribute.line, title + ": " + attribute.name + " is given twice");
        if (attribute.complex || attribute.values[0].text.empty())
            fail(attribute.line, title + ": " + attribute.name + " must be a simple attribute with a value");
        *field->second = attribute.values[0].text;
    }
    for (const char* required : {"clocked_on", "next_state"})
        if (!seen.count(required)) fail(group.line, title + " has no " + required);

    // check that every function parses and names pins the cell has
    for (const char* name : {"clocked_on", "next_state", "clear", "preset"}) {
        const LibertyAttribute* attribute = group.attribute(name);
        if (!attribute) continue;
        try {
            Function function = Function::parse(attribute->values[0].text);
            for (const auto& variable : function.variables()) {
                bool state = variable == ff.state || variable == ff.state_inverted;
                if (!inputs.count(variable) && !(state && std::string(name) == "next_state"))
                    fail(attribute->line, title + ": " + name + " names '" + variable + "', which is not an input pin");
            }
        } catch (const Error& error) {
            fail(attribute->line, title + ": " + name + ": " + error.what());
        }
    }

    // say what both clear and preset give, and only then
    for (const char* name : {"clear_preset_var1", "clear_preset_var2"}) {
        const LibertyAttribute* attribute = group.attribute(name);
        bool both = !ff.clear.empty() && !ff.preset.empty();
        if (both && !attribute)
            fail(group.line, title + " has clear and preset but no " + name + ", so it leaves both asserted unsaid");
        if (!attribute) continue;
        if (!both) fail(attribute->line, title + ": " + name + " is given without both clear and preset");
        const std::string& value = attribute->values[0].text;
        if (value != "L" && value != "H" && value != "N" && value != "T" && value != "X")
            fail(attribute->line, title + ": " + name + " is '" + value + "', not one of L, H, N, T and X");
    }
    return ff;
}

void LibertyFile::check_cell(const LibertyGroup& cell) const {
    // refuse the sequential groups that are not read
    for (const auto& group : cell.groups)
        if (group.type == "latch" || group.type == "ff_bank" || group.type == "latch_bank" || group.type == "statetable")
            fail(group.line, "cell " + cell.name() + ": a " + group.type + " group is not read");
    auto ff = flip_flop(cell);

    // each leakage state names pins or state variables of the cell
    std::set<std::string> names;
    for (const auto* pin : pins(cell)) names.insert(pin->name());
    if (ff) names.insert({ff->state, ff->state_inverted});
    for (const auto* leakage : cell.children("leakage_power")) {
        const LibertyAttribute* when = leakage->attribute("when");
        if (!when) continue;
        if (when->complex) fail(when->line, "cell " + cell.name() + ": when must be a simple attribute");
        try {
            Function function = Function::parse(when->values[0].text);
            for (const auto& variable : function.variables())
                if (!names.count(variable))
                    fail(when->line, "cell " + cell.name() + ": leakage_power when names '" + variable +
                                         "', which is not a pin of the cell");
        } catch (const Error& error) {
            fail(when->line, "cell " + cell.name() + ": leakage_power when: " + error.what());
        }
    }

    // each timing group has a known type and the tables of its kind
    for (const auto* pin : pins(cell)) {
        if (const LibertyAttribute* clock = pin->attribute("clock")) {
            std::string value = pin->text("clock");
            if (value != "true" && value != "false")
                fail(clock->line, "cell " + cell.name() + " pin " + pin->name() + ": clock is '" + value +
                                      "', not true or false");
        }
        for (const auto* timing : timings(*pin)) {
            TimingKind kind = timing_kind(*timing);
            std::string arc = "cell " + cell.name() + " pin " + pin->name() + ": timing (" +
                              (timing->text("timing_type").empty() ? "combinational" : timing->text("timing_type")) + ")";
            bool has_constraint = false;
            for (const auto& table : timing->groups) {
                if (kind == TimingKind::delay && is_constraint_table(table.type))
                    fail(table.line, arc + " cannot hold a " + table.type + " table");
                if (kind != TimingKind::delay && is_delay_table(table.type))
                    fail(table.line, arc + " cannot hold a " + table.type + " table");
                has_constraint = has_constraint || is_constraint_table(table.type);
            }
            if (kind != TimingKind::delay && !has_constraint)
                fail(timing->line, arc + " has no rise_constraint or fall_constraint table");
        }
    }
}

}  // namespace folsa
