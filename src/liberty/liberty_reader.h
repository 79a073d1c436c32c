// Liberty reader
#pragma once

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

struct LibertyTable {
    std::string template_name;
    std::string variable_1, variable_2;
    std::vector<double> index_1, index_2;
    std::vector<std::string> index_1_text, index_2_text;
    std::vector<std::vector<double>> values;           // values[row][column], rows along index_1
    std::vector<std::vector<std::string>> values_text;  // each entry as written
    int line = 0;
};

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

    // a two-dimensional table with the indices of its template unless it gives its own
    LibertyTable table(const LibertyGroup& table_group) const;

    // file:line: message
    [[noreturn]] void fail(int line, const std::string& message) const;

private:
    std::string path_;
    std::string text_;
    LibertyGroup library_;
};

// a decimal number as Liberty writes it, with nothing around it
bool parse_liberty_number(const std::string& text, double& value);

}  // namespace folsa
