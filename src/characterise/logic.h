// Boolean functions in Liberty syntax
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace folsa {

// A parsed function such as !(A&B), with the operators ! ^ & | bound in
// that order, as in Liberty, and the constants 0 and 1.
class Function {
public:
    struct Node {
        char op = 0;  // '!', '^', '&', '|', 'v' for a variable, 'c' for a constant
        bool constant = false;
        std::string name;
        std::shared_ptr<const Node> left, right;
    };

    static Function parse(const std::string& text);

    bool evaluate(const std::map<std::string, bool>& inputs) const;
    const Node& root() const { return *root_; }
    const std::vector<std::string>& variables() const { return variables_; }
    const std::string& text() const { return text_; }

private:
    std::string text_;
    std::shared_ptr<const Node> root_;
    std::vector<std::string> variables_;
};

// a when condition for one input vector, such as "!A&B"
std::string when_text(const std::vector<std::string>& pins, const std::map<std::string, bool>& vector);

}  // namespace folsa
