// Offset expressions of the cell language

#include "symbolic/expression.h"

#include <algorithm>
#include <cctype>

#include "util/error.h"

namespace folsa {

std::vector<Token> tokenize(const std::string& text, const std::string& file, int line) {
    std::vector<Token> tokens;
    size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
            size_t start = i;
            while (i < text.size() &&
                   (std::isalnum(static_cast<unsigned char>(text[i])) || text[i] == '_' || text[i] == '.'))
                ++i;
            std::string word = text.substr(start, i - start);
            tokens.push_back({Token::name, word, 0});
        } else if (std::isdigit(static_cast<unsigned char>(c))) {
            size_t start = i;
            while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) ++i;
            if (i < text.size() && (std::isalpha(static_cast<unsigned char>(text[i])) || text[i] == '.'))
                throw SourceError(file, line, "cannot read '" + text.substr(start) + "'");
            tokens.push_back({Token::integer, text.substr(start, i - start), std::stoll(text.substr(start, i - start))});
        } else if (std::string("()+-*/,").find(c) != std::string::npos) {
            tokens.push_back({Token::symbol, std::string(1, c), 0});
            ++i;
        } else {
            throw SourceError(file, line, std::string("unexpected character '") + c + "'");
        }
    }
    tokens.push_back({Token::end, "", 0});
    return tokens;
}

bool is_function_name(const std::string& name) {
    return name == "W" || name == "L" || name == "max" || name == "min" || name == "span";
}

const Token& TokenStream::peek(size_t ahead) const { return tokens_[std::min(at_ + ahead, tokens_.size() - 1)]; }

Token TokenStream::next() {
    Token token = peek();
    if (at_ < tokens_.size() - 1) ++at_;
    return token;
}

bool TokenStream::accept(const std::string& symbol) {
    if (peek().kind == Token::symbol && peek().text == symbol) {
        next();
        return true;
    }
    return false;
}

void TokenStream::expect(const std::string& symbol) {
    if (!accept(symbol)) fail("expected '" + symbol + "' but found '" + (at_end() ? "end of line" : peek().text) + "'");
}

void TokenStream::fail(const std::string& message) const { throw SourceError(context_.file, context_.line, message); }

long long TokenStream::on_grid(long long fixed) {
    if (fixed % kFixedOne != 0 || (fixed / kFixedOne) % context_.grid_step != 0) {
        double nm = static_cast<double>(fixed) / kFixedOne;
        char text[64];
        std::snprintf(text, sizeof text, "%g", nm);
        fail("coordinate " + std::string(text) + " nm is off the " + std::to_string(context_.grid_step) + " nm grid");
    }
    return fixed / kFixedOne;
}

long long TokenStream::coordinate(bool vertical) {
    long long origin = 0;
    long long index = 0;
    bool anchored = false;

    // an anchor, then an optional signed grid index
    if (peek().kind == Token::name) {
        long long y = 0;
        std::string word = peek().text;
        if (vertical && context_.row->anchor(word, y)) {
            origin = y;
            anchored = true;
        } else if (!vertical && word == "left") {
            anchored = true;
        } else if (!vertical && word == "right") {
            origin = context_.cell_width;
            anchored = true;
        } else {
            fail("a coordinate starts with a grid index or an anchor (" +
                 std::string(vertical ? "bot, well, top" : "left, right") + "), not '" + word + "'");
        }
        next();
    }
    if (anchored) {
        const Token& sign = peek();
        const Token& number = peek(1);
        const Token& after = peek(2);
        bool multiplier = after.kind == Token::symbol && after.text == "*";
        if (sign.kind == Token::symbol && (sign.text == "+" || sign.text == "-") && number.kind == Token::integer &&
            !multiplier) {
            next();
            index = next().value * (sign.text == "-" ? -1 : 1);
        }
    } else {
        bool negative = accept("-");
        if (peek().kind != Token::integer) fail("a coordinate starts with a grid index or an anchor");
        if (peek(1).kind == Token::symbol && peek(1).text == "*") fail("a coordinate starts with a grid index or an anchor");
        index = next().value * (negative ? -1 : 1);
    }
    long long step = context_.row->number(vertical ? "grid.y" : "grid.x");
    long long fixed = (origin + index * step) * kFixedOne;
    while (peek().kind == Token::symbol && (peek().text == "+" || peek().text == "-")) {
        bool minus = next().text == "-";
        long long value = term();
        fixed += minus ? -value : value;
    }
    return on_grid(fixed);
}

long long TokenStream::expression() {
    bool minus = accept("-");
    long long value = term();
    if (minus) value = -value;
    while (peek().kind == Token::symbol && (peek().text == "+" || peek().text == "-")) {
        bool subtract = next().text == "-";
        long long right = term();
        value += subtract ? -right : right;
    }
    return value;
}

long long TokenStream::term() {
    long long multiplier = 1;
    if (peek().kind == Token::integer) {
        Token number = next();
        if (!accept("*"))
            fail("literal offset " + number.text + ": an offset is written with rule, template or device names");
        multiplier = number.value;
    }
    long long value = factor() * multiplier;
    while (accept("/")) {
        Token divisor = next();
        if (divisor.kind != Token::integer || divisor.value != 2) fail("only halving (/2) is allowed");
        value /= 2;  // exact: fixed point has room for ten halvings
    }
    return value;
}

long long TokenStream::factor() {
    Token token = next();
    if (token.kind == Token::symbol && token.text == "(") {
        long long value = expression();
        expect(")");
        return value;
    }
    if (token.kind == Token::integer)
        fail("literal offset " + token.text + ": an offset is written with rule, template or device names");
    if (token.kind != Token::name) fail("expected a name but found '" + (token.kind == Token::end ? "end of line" : token.text) + "'");

    if (token.text == "W" || token.text == "L") {
        expect("(");
        Token device = next();
        expect(")");
        const Device* found = context_.schematic ? context_.schematic->find(device.text) : nullptr;
        if (!found) fail("device " + device.text + " is not in the schematic");
        return (token.text == "W" ? found->width_nm : found->length_nm) * kFixedOne;
    }
    if (token.text == "max" || token.text == "min") {
        expect("(");
        long long a = expression();
        expect(",");
        long long b = expression();
        expect(")");
        return token.text == "max" ? std::max(a, b) : std::min(a, b);
    }
    if (token.text == "span") {
        expect("(");
        long long area = expression();
        expect(",");
        long long width = expression();
        expect(")");
        return span(area, width);
    }
    auto local = context_.lets.find(token.text);
    if (local != context_.lets.end()) return local->second;
    if (context_.rules->has(token.text)) return context_.rules->value(token.text) * kFixedOne;
    if (context_.row->has(token.text)) return context_.row->number(token.text) * kFixedOne;
    fail("unknown rule or template name '" + token.text + "'");
}

long long TokenStream::span(long long area, long long width) {
    // the least length on the grid at which a piece this wide reaches the area
    if (area % kFixedOne != 0 || width % kFixedOne != 0) fail("span takes a whole area and width");
    long long square_nm = area / kFixedOne, nm = width / kFixedOne;
    if (nm <= 0 || square_nm <= 0) fail("span takes a positive area and width");
    long long length = (square_nm + nm - 1) / nm;
    long long step = context_.grid_step;
    return (length + step - 1) / step * step * kFixedOne;
}

std::pair<long long, long long> TokenStream::point() {
    expect("(");
    long long x = coordinate(false);
    expect(",");
    long long y = coordinate(true);
    expect(")");
    return {x, y};
}

}  // namespace folsa
