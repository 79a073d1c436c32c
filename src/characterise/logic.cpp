// Boolean functions in Liberty syntax

#include "characterise/logic.h"

#include <algorithm>
#include <cctype>

#include "util/error.h"

namespace folsa {

namespace {

using NodePtr = std::shared_ptr<const Function::Node>;

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePtr parse() {
        NodePtr node = parse_or();
        skip_space();
        if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
        return node;
    }

    std::vector<std::string> variables;

private:
    const std::string& text_;
    size_t position_ = 0;

    [[noreturn]] void fail(const std::string& message) const {
        throw Error("function '" + text_ + "': " + message + " at character " + std::to_string(position_ + 1));
    }

    void skip_space() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
    }

    bool take(char op) {
        skip_space();
        if (position_ < text_.size() && text_[position_] == op) {
            ++position_;
            return true;
        }
        return false;
    }

    NodePtr binary(char op, NodePtr left, NodePtr right) {
        auto node = std::make_shared<Function::Node>();
        node->op = op;
        node->left = std::move(left);
        node->right = std::move(right);
        return node;
    }

    NodePtr parse_or() {
        NodePtr node = parse_and();
        while (take('|')) node = binary('|', node, parse_and());
        return node;
    }

    NodePtr parse_and() {
        NodePtr node = parse_xor();
        while (take('&')) node = binary('&', node, parse_xor());
        return node;
    }

    NodePtr parse_xor() {
        NodePtr node = parse_not();
        while (take('^')) node = binary('^', node, parse_not());
        return node;
    }

    NodePtr parse_not() {
        if (take('!')) {
            auto node = std::make_shared<Function::Node>();
            node->op = '!';
            node->left = parse_not();
            return node;
        }
        return parse_atom();
    }

    NodePtr parse_atom() {
        skip_space();
        if (take('(')) {
            NodePtr node = parse_or();
            if (!take(')')) fail("missing ')'");
            return node;
        }
        if (position_ >= text_.size()) fail("missing operand");
        auto node = std::make_shared<Function::Node>();
        char first = text_[position_];
        if (first == '0' || first == '1') {
            node->op = 'c';
            node->constant = first == '1';
            ++position_;
            return node;
        }
        if (!std::isalpha(static_cast<unsigned char>(first)) && first != '_') fail("missing operand");
        size_t start = position_;
        while (position_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            ++position_;
        node->op = 'v';
        node->name = text_.substr(start, position_ - start);
        if (std::find(variables.begin(), variables.end(), node->name) == variables.end())
            variables.push_back(node->name);
        return node;
    }
};

bool evaluate_node(const Function::Node& node, const std::map<std::string, bool>& inputs) {
    switch (node.op) {
    case 'c': return node.constant;
    case 'v': {
        auto found = inputs.find(node.name);
        if (found == inputs.end()) throw Error("no value for input " + node.name);
        return found->second;
    }
    case '!': return !evaluate_node(*node.left, inputs);
    case '&': return evaluate_node(*node.left, inputs) && evaluate_node(*node.right, inputs);
    case '^': return evaluate_node(*node.left, inputs) != evaluate_node(*node.right, inputs);
    default: return evaluate_node(*node.left, inputs) || evaluate_node(*node.right, inputs);
    }
}

}  // namespace

Function Function::parse(const std::string& text) {
    Parser parser(text);
    Function function;
    function.text_ = text;
    function.root_ = parser.parse();
    function.variables_ = parser.variables;
    return function;
}

bool Function::evaluate(const std::map<std::string, bool>& inputs) const { return evaluate_node(*root_, inputs); }

std::string when_text(const std::vector<std::string>& pins, const std::map<std::string, bool>& vector) {
    std::string text;
    for (const auto& pin : pins) {
        if (!text.empty()) text += "&";
        text += (vector.at(pin) ? "" : "!") + pin;
    }
    return text;
}

}  // namespace folsa
