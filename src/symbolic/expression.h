// Offset expressions of the cell language
#pragma once

#include <map>
#include <string>
#include <vector>

#include "schematic/cdl.h"
#include "tech/row_template.h"
#include "tech/rule_table.h"

namespace folsa {

struct Token {
    enum Kind { name, integer, symbol, end } kind = end;
    std::string text;
    long long value = 0;
};

std::vector<Token> tokenize(const std::string& text, const std::string& file, int line);

// the names that expressions give a meaning of their own
bool is_function_name(const std::string& name);

// Values are fixed point, in 1/1024 nm, so that halving stays exact
// until a coordinate is finally placed on the grid.
constexpr long long kFixedOne = 1024;

struct Context {
    const RuleTable* rules = nullptr;
    const RowTemplate* row = nullptr;
    const Schematic* schematic = nullptr;
    long long cell_width = 0;
    long long grid_step = 5;
    std::map<std::string, long long> lets;  // local names, in fixed point
    std::string file;
    int line = 0;
};

class TokenStream {
public:
    TokenStream(std::vector<Token> tokens, const Context& context) : tokens_(std::move(tokens)), context_(context) {}

    const Token& peek(size_t ahead = 0) const;
    Token next();
    bool accept(const std::string& symbol);
    void expect(const std::string& symbol);
    bool at_end() const { return peek().kind == Token::end; }
    [[noreturn]] void fail(const std::string& message) const;

    // a grid coordinate: [anchor] [+-index] {+- offset term}, in nm
    long long coordinate(bool vertical);
    // an offset expression, in fixed point
    long long expression();
    // a point (x, y)
    std::pair<long long, long long> point();

private:
    long long term();
    long long factor();
    long long on_grid(long long fixed);
    long long span(long long area, long long width);

    std::vector<Token> tokens_;
    size_t at_ = 0;
    const Context& context_;
};

}  // namespace folsa
