// Liberty reader
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace folsa {

struct LibertyValue {
    std::string text;
    bool quoted = false;
    int line = 0;
};

// a simple attribute (name : value;) has one value and no parentheses
struct LibertyAttribute {
    std::string name;
    std::vector<LibertyValue> values;
    bool complex = false;
    int line = 0;
};

struct LibertyGroup {
    std::string type;
    std::vector<LibertyValue> args;
    int line = 0;
    size_t begin = 0;  // offset of the group's type name in the file
    size_t end = 0;    // offset just past its closing brace
    int end_line = 0;
    std::vector<LibertyAttribute> attributes;
    std::vector<LibertyGroup> groups;

    // the first argument, or "" for a group without one
    std::string name() const;
    const LibertyAttribute* attribute(const std::string& attribute_name) const;
    // the value of a simple attribute, or "" when it is absent
    std::string text(const std::string& attribute_name) const;
    std::vector<const LibertyGroup*> children(const std::string& group_type) const;
    const LibertyGroup* child(const std::string& group_type, const std::string& group_name) const;
};

// a table of one or two dimensions; one of one dimension has no variable_2
// and no index_2, and its values[i][0] lie along index_1
struct LibertyTable {
    std::string template_name;
    std::string variable_1, variable_2;
    std::vector<double> index_1, index_2;
    std::vector<std::string> index_1_text, index_2_text;
    std::vector<std::vector<double>> values;           // values[row][column], rows along index_1
    std::vector<std::vector<std::string>> values_text;  // each entry as written
    int line = 0;

    bool one_dimensional() const { return variable_2.empty(); }
};

// the ff group of a cell, such as ff ("IQ", "IQ_N")
struct LibertyFlipFlop {
    std::string state, state_inverted;
    std::string clocked_on, next_state;
    std::string clear, preset;                            // "" when absent
    std::string clear_preset_var1, clear_preset_var2;     // "" when absent
    const LibertyGroup* group = nullptr;
};

// how a timing group of a given timing_type is read
enum class TimingKind { delay, constraint, width };

class LibertyFile {
public:
    static LibertyFile read(const std::string& path);
    static LibertyFile parse(const std::string& text, const std::string& path);

    const std::string& path() const { return path_; }
    const std::string& text() const { return text_; }
    const LibertyGroup& library() const { return library_; }

    std::vector<const LibertyGroup*> cells() const;
    static std::vector<const LibertyGroup*> pins(const LibertyGroup& cell);
    static std::vector<const LibertyGroup*> timings(const LibertyGroup& pin);

    // a table with the indices of its template unless it gives its own
    LibertyTable table(const LibertyGroup& table_group) const;

    // the cell's ff group, checked, or nothing for a cell without one
    std::optional<LibertyFlipFlop> flip_flop(const LibertyGroup& cell) const;

    // the kind of a timing group; an unknown timing_type stops with its line
    TimingKind timing_kind(const LibertyGroup& timing) const;

    // file:line: message
    [[noreturn]] void fail(int line, const std::string& message) const;

private:
    void check_cell(const LibertyGroup& cell) const;

    std::string path_;
    std::string text_;
    LibertyGroup library_;
};

// a decimal number as Liberty writes it, with nothing around it
bool parse_liberty_number(const std::string& text, double& value);

}  // namespace folsa
