// Liberty function evaluation

#include "liberty/function.hpp"

#include "kit/error.hpp"

#include <cctype>
#include <fmt/format.h>

namespace jetrim::liberty {

namespace {

// A recursive descent over the function text, one level per precedence
class Evaluator {
public:
    Evaluator(const std::string& text, const std::map<std::string, int>& levels) : text_(text), levels_(levels) {}

    int run() {
        int value = any_or();
        skip_spaces();
        if (position_ != text_.size())
            fail(fmt::format("unexpected '{}' at character {}", text_[position_], position_ + 1));
        return value;
    }

private:
    void fail(const std::string& what) const { throw Error(fmt::format("function \"{}\": {}", text_, what)); }

    void skip_spaces() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    // Peek at the next character after spaces, or 0 at the end
    char peek() {
        skip_spaces();
        return position_ < text_.size() ? text_[position_] : '\0';
    }

    static bool starts_operand(char c) {
        return c == '(' || c == '!' || c == '0' || c == '1' || std::isalpha(static_cast<unsigned char>(c)) || c == '_';
    }

    int any_or() {
        int value = all_and();
        while (peek() == '|' || peek() == '+') {
            ++position_;
            value = all_and() | value;
        }
        return value;
    }

    // A space between two operands is an and
    int all_and() {
        int value = exclusive();
        while (true) {
            char next = peek();
            if (next == '&' || next == '*') {
                ++position_;
                value = exclusive() & value;
            } else if (starts_operand(next)) {
                value = exclusive() & value;
            } else {
                return value;
            }
        }
    }

    int exclusive() {
        int value = negated();
        while (peek() == '^') {
            ++position_;
            value = negated() ^ value;
        }
        return value;
    }

    int negated() {
        if (peek() == '!') {
            ++position_;
            return 1 - negated();
        }
        int value = operand();
        while (position_ < text_.size() && text_[position_] == '\'') {
            ++position_;
            value = 1 - value;
        }
        return value;
    }

    int operand() {
        char next = peek();
        if (next == '\0')
            fail("an operator lacks its operand at the end");
        if (next == '(') {
            ++position_;
            int value = any_or();
            if (peek() != ')')
                fail("a parenthesis is not closed");
            ++position_;
            return value;
        }
        if (next == '0' || next == '1') {
            ++position_;
            return next - '0';
        }
        if (!std::isalpha(static_cast<unsigned char>(next)) && next != '_')
            fail(fmt::format("unexpected '{}' at character {}", next, position_ + 1));

        // Read a pin name
        std::size_t start = position_;
        while (position_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            ++position_;
        std::string pin = text_.substr(start, position_ - start);
        auto found = levels_.find(pin);
        if (found == levels_.end())
            fail(fmt::format("pin {} is not an input of the cell", pin));
        return found->second ? 1 : 0;
    }

    const std::string& text_;
    const std::map<std::string, int>& levels_;
    std::size_t position_ = 0;
};

}  // namespace

int evaluate_function(const std::string& function, const std::map<std::string, int>& levels) {
    if (function.find_first_not_of(" \t") == std::string::npos)
        throw Error(fmt::format("function \"{}\": empty", function));
    return Evaluator(function, levels).run();
}

}  // namespace jetrim::liberty
