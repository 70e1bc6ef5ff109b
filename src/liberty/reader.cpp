// Liberty reader

#include "liberty/reader.hpp"

#include "kit/error.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <optional>
#include <sstream>

namespace jetrim::liberty {

const Attribute* Group::find(const std::string& name) const {
    for (const auto& attribute : attributes)
        if (attribute.name == name)
            return &attribute;
    return nullptr;
}

std::vector<const Group*> Group::children(const std::string& type) const {
    std::vector<const Group*> found;
    for (const auto& group : groups)
        if (group.type == type)
            found.push_back(&group);
    return found;
}

namespace {

enum class Kind { Word, String, Symbol, End };

struct Token {
    Kind kind = Kind::End;
    std::string text;
    int line = 1;
};

bool is_symbol(char c) {
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

bool is_space(char c) {
    return c == ' ' || c == '\t' || c == '\n' || c == '\r' || c == '\f' || c == '\v';
}

std::string describe(const Token& token) {
    switch (token.kind) {
    case Kind::Word:
        return fmt::format("'{}'", token.text);
    case Kind::String:
        return fmt::format("string \"{}\"", token.text);
    case Kind::Symbol:
        return fmt::format("'{}'", token.text);
    case Kind::End:
        break;
    }
    return "the end of the file";
}

class Parser {
public:
    Parser(const std::string& text, const std::string& source, bool header_only)
        : text_(text), source_(source), header_only_(header_only) {}

    Group parse_library() {
        Token name = next();
        if (name.kind == Kind::End)
            fail(name.line, "no library group");
        if (name.kind != Kind::Word || name.text != "library")
            fail(name.line, fmt::format("expected the library group, found {}", describe(name)));

        Group library;
        library.type = "library";
        expect("(", "after library");
        library.names = arguments("library");
        Token open = next();
        if (open.kind != Kind::Symbol || open.text != "{")
            fail(open.line, fmt::format("expected '{{' after library(...), found {}", describe(open)));
        body(library, open.line, 1);
        if (stopped_)
            return library;

        // Allow a stray semicolon after the closing brace
        Token rest = next();
        if (rest.kind == Kind::Symbol && rest.text == ";")
            rest = next();
        if (rest.kind != Kind::End)
            fail(rest.line, fmt::format("{} after the library group", describe(rest)));
        return library;
    }

private:
    const std::string& text_;
    const std::string& source_;
    bool header_only_;
    bool stopped_ = false;
    std::size_t position_ = 0;
    int line_ = 1;
    bool peeked_ = false;
    Token peek_;

    [[noreturn]] void fail(int line, const std::string& what) const {
        throw Error(fmt::format("{}:{}: {}", source_, line, what));
    }

    // Skip blanks, comments and line continuations
    void skip() {
        while (position_ < text_.size()) {
            char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (is_space(c)) {
                ++position_;
            } else if (c == '\\') {
                std::size_t after = position_ + 1;
                while (after < text_.size() && (text_[after] == ' ' || text_[after] == '\t' || text_[after] == '\r'))
                    ++after;
                if (after < text_.size() && text_[after] != '\n')
                    fail(line_, "backslash is not at the end of a line");
                position_ = after;
            } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
                int opened = line_;
                std::size_t close = text_.find("*/", position_ + 2);
                if (close == std::string::npos)
                    fail(opened, "comment is not closed");
                for (std::size_t k = position_; k < close; ++k)
                    if (text_[k] == '\n')
                        ++line_;
                position_ = close + 2;
            } else {
                return;
            }
        }
    }

    Token scan() {
        skip();
        Token token;
        token.line = line_;
        if (position_ >= text_.size())
            return token;

        char c = text_[position_];
        if (is_symbol(c)) {
            token.kind = Kind::Symbol;
            token.text = std::string(1, c);
            ++position_;
            return token;
        }

        // Read a quoted string, joining continued lines
        if (c == '"') {
            token.kind = Kind::String;
            ++position_;
            while (true) {
                if (position_ >= text_.size())
                    fail(token.line, "string is not closed");
                char d = text_[position_];
                if (d == '"') {
                    ++position_;
                    return token;
                }
                if (d == '\n')
                    fail(token.line, "string is not closed on its line");
                if (d == '\\' && position_ + 1 < text_.size()) {
                    std::size_t after = position_ + 1;
                    if (text_[after] == '\r' && after + 1 < text_.size() && text_[after + 1] == '\n')
                        ++after;
                    if (text_[after] == '\n') {
                        ++line_;
                        position_ = after + 1;
                        continue;
                    }
                    if (text_[after] == '"') {
                        token.text += '"';
                        position_ = after + 1;
                        continue;
                    }
                }
                token.text += d;
                ++position_;
            }
        }

        // Read a bare word or number
        token.kind = Kind::Word;
        while (position_ < text_.size()) {
            char d = text_[position_];
            if (is_space(d) || is_symbol(d) || d == '"' || d == '\\')
                break;
            if (d == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*')
                break;
            auto byte = static_cast<unsigned char>(d);
            if (byte < 0x20 || byte >= 0x7f)
                fail(line_, fmt::format("unexpected character 0x{:02x}", byte));
            token.text += d;
            ++position_;
        }
        return token;
    }

    Token next() {
        if (peeked_) {
            peeked_ = false;
            return peek_;
        }
        return scan();
    }

    const Token& peek() {
        if (!peeked_) {
            peek_ = scan();
            peeked_ = true;
        }
        return peek_;
    }

    bool is(const Token& token, const char* symbol) const {
        return token.kind == Kind::Symbol && token.text == symbol;
    }

    void expect(const char* symbol, const std::string& where) {
        Token token = next();
        if (!is(token, symbol))
            fail(token.line, fmt::format("expected '{}' {}, found {}", symbol, where, describe(token)));
    }

    // Read the arguments after '(' up to ')', with the line each starts on
    std::vector<std::string> arguments(const std::string& name, std::vector<int>* lines = nullptr) {
        std::vector<std::string> values;
        if (is(peek(), ")")) {
            next();
            return values;
        }
        while (true) {
            std::string value;
            bool any = false;
            int last_line = peek().line;
            if (lines)
                lines->push_back(last_line);
            while (peek().kind == Kind::Word || peek().kind == Kind::String) {
                Token part = next();
                if (any)
                    value += ' ';
                value += part.text;
                any = true;
                last_line = part.line;
            }
            Token after = next();
            if (!any)
                fail(after.line, fmt::format("expected an argument of {}, found {}", name, describe(after)));
            values.push_back(value);
            if (is(after, ")"))
                return values;
            if (!is(after, ","))
                fail(after.kind == Kind::End ? last_line : after.line,
                     fmt::format("expected ',' or ')' in the arguments of {}, found {}", name, describe(after)));
        }
    }

    // Read statements up to the closing brace
    void body(Group& group, int opened, int depth) {
        while (true) {
            const Token& token = peek();
            if (is(token, "}")) {
                next();
                return;
            }
            if (token.kind == Kind::End)
                fail(token.line, fmt::format("group {} opened at line {} is not closed", group.type, opened));
            if (is(token, ";")) {
                next();
                continue;
            }
            statement(group, depth);
            if (stopped_)
                return;
        }
    }

    void statement(Group& parent, int depth) {
        Token name = next();
        if (name.kind != Kind::Word)
            fail(name.line, fmt::format("expected an attribute or group name, found {}", describe(name)));

        Token mark = next();

        // Read a simple attribute
        if (is(mark, ":")) {
            Attribute attribute;
            attribute.name = name.text;
            std::string value;
            bool any = false;
            int last_line = mark.line;
            while ((peek().kind == Kind::Word || peek().kind == Kind::String) && (!any || peek().line == last_line)) {
                Token part = next();
                if (any)
                    value += ' ';
                value += part.text;
                any = true;
                last_line = part.line;
            }
            if (!any)
                fail(peek().line, fmt::format("{} has no value", name.text));
            if (!is(peek(), ";"))
                fail(last_line, fmt::format("expected ';' after the value of {}", name.text));
            next();
            attribute.values.push_back(value);
            attribute.line = name.line;
            attribute.lines.push_back(name.line);
            parent.attributes.push_back(std::move(attribute));
            return;
        }

        if (!is(mark, "("))
            fail(mark.line, fmt::format("expected ':' or '(' after {}, found {}", name.text, describe(mark)));
        std::vector<int> lines;
        std::vector<std::string> values = arguments(name.text, &lines);
        int close_line = line_;

        // Read a subgroup
        if (is(peek(), "{")) {
            Token open = next();
            if (header_only_ && depth == 1 && name.text == "cell") {
                stopped_ = true;
                return;
            }
            Group group;
            group.type = name.text;
            group.names = std::move(values);
            body(group, open.line, depth + 1);
            parent.groups.push_back(std::move(group));
            return;
        }

        // Read a complex attribute
        if (!is(peek(), ";"))
            fail(close_line, fmt::format("expected ';' or '{{' after {}(...)", name.text));
        next();
        Attribute attribute;
        attribute.name = name.text;
        attribute.values = std::move(values);
        attribute.complex = true;
        attribute.line = name.line;
        attribute.lines = std::move(lines);
        parent.attributes.push_back(std::move(attribute));
    }

public:
    bool stopped() const { return stopped_; }
};

constexpr std::size_t most_indices = 4;

std::string group_label(const Group& group, const std::string& cell) {
    std::string label = group.type + " (";
    for (std::size_t k = 0; k < group.names.size(); ++k)
        label += (k > 0 ? ", " : "") + group.names[k];
    label += ")";
    return cell.empty() ? label : label + " of cell " + cell;
}

// The library template a table names, or null
const Group* find_template(const Group& library, const Group& table) {
    if (table.names.size() != 1)
        return nullptr;
    const std::string suffix = "_template";
    for (const auto& group : library.groups)
        if (group.type.size() > suffix.size() &&
            group.type.compare(group.type.size() - suffix.size(), suffix.size(), suffix) == 0 &&
            group.names.size() == 1 && group.names.front() == table.names.front())
            return &group;
    return nullptr;
}

// Split one row of numbers, refusing an empty place
std::vector<double> table_row(const std::string& row, const std::string& where) {
    std::vector<double> numbers;
    std::size_t position = 0;
    for (int place = 1;; ++place) {
        std::size_t comma = row.find(',', position);
        std::string item = row.substr(position, comma == std::string::npos ? std::string::npos : comma - position);
        if (item.find_first_not_of(" \t\r\n") == std::string::npos)
            throw Error(fmt::format("{} has an empty value at place {}", where, place));
        numbers.push_back(number_value(item, where));
        if (comma == std::string::npos)
            return numbers;
        position = comma + 1;
    }
}

int line_of(const Attribute& attribute, std::size_t value) {
    return value < attribute.lines.size() ? attribute.lines[value] : attribute.line;
}

void check_table(const Group& library, const Group& table, const Attribute& values, const std::string& source,
                 const std::string& cell) {
    std::string label = group_label(table, cell);
    auto fail = [&](int line, const std::string& what) {
        throw Error(fmt::format("{}:{}: {} {}", source, line, label, what));
    };

    // Count the indices the template declares, or none for a scalar table
    const Group* model = find_template(library, table);
    std::size_t count = 0;
    if (model) {
        while (count < most_indices && model->find(fmt::format("variable_{}", count + 1)))
            ++count;
    } else if (table.names.size() != 1 || table.names.front() != "scalar") {
        fail(line_of(values, 0), table.names.empty() ? std::string("names no template")
                                                     : fmt::format("names template {}, which the library lacks",
                                                                   table.names.front()));
    }

    // Read each index from the table, else from the template
    std::vector<std::size_t> sizes;
    for (std::size_t k = 1; k <= most_indices; ++k) {
        std::string name = fmt::format("index_{}", k);
        const Attribute* index = table.find(name);
        if (k > count) {
            if (index)
                fail(index->line, fmt::format("has {}, but its template has {} variables", name, count));
            continue;
        }
        std::string owner = label;
        if (!index && model) {
            index = model->find(name);
            owner = "template " + model->names.front();
        }
        if (!index)
            fail(line_of(values, 0), fmt::format("has no {}, in the table or its template", name));
        if (index->values.size() != 1)
            throw Error(fmt::format("{}:{}: {} {} holds {} lists, one is expected", source, index->line, owner, name,
                                    index->values.size()));
        std::string where = fmt::format("{}:{}: {} {}", source, index->line, owner, name);
        sizes.push_back(table_row(index->values.front(), where).size());
    }

    // Expect a row per point of all but the last index
    std::size_t rows = 1;
    for (std::size_t k = 0; k + 1 < sizes.size(); ++k)
        rows *= sizes[k];
    std::size_t width = sizes.empty() ? 1 : sizes.back();
    if (values.values.size() != rows) {
        // Name the first row too many, or the last row of a short table
        int line = values.values.empty() ? values.line : line_of(values, std::min(rows, values.values.size() - 1));
        if (sizes.size() < 2)
            fail(line, fmt::format("has {} rows of values, one is expected", values.values.size()));
        if (sizes.size() == 2)
            fail(line, fmt::format("has {} rows of values, its index_1 has {} points", values.values.size(), rows));
        fail(line, fmt::format("has {} rows of values, its {} indices call for {}", values.values.size(), sizes.size(), rows));
    }
    for (std::size_t row = 0; row < rows; ++row) {
        std::string where = fmt::format("{}:{}: {} values row {}", source, line_of(values, row), label, row + 1);
        std::size_t found = table_row(values.values[row], where).size();
        if (found != width) {
            if (sizes.empty())
                fail(line_of(values, row), fmt::format("values row {} holds {} values, a scalar table holds one", row + 1, found));
            fail(line_of(values, row), fmt::format("values row {} holds {} values, its index_{} has {} points", row + 1,
                                                   found, sizes.size(), width));
        }
    }
}

void check_group(const Group& library, const Group& group, const std::string& source, std::string cell) {
    if (group.type == "cell" && !group.names.empty())
        cell = group.names.front();
    if (const Attribute* values = group.find("values"))
        check_table(library, group, *values, source, cell);
    for (const auto& child : group.groups)
        check_group(library, child, source, cell);
}

}  // namespace

void check_tables(const Group& library, const std::string& source) {
    for (const auto& group : library.groups)
        check_group(library, group, source, "");
}

Group parse(const std::string& text, const std::string& source) {
    Parser parser(text, source, false);
    Group library = parser.parse_library();
    check_tables(library, source);
    return library;
}

Group read_file(const std::string& path) {
    return parse(read_text(path), path);
}

Group read_header(const std::string& path) {
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw Error(fmt::format("{}: cannot open the Liberty file", path));

    // Read lines up to the first one that opens a cell
    std::string text;
    std::string line;
    bool found = false;
    while (std::getline(stream, line)) {
        text += line;
        text += '\n';
        std::size_t start = line.find_first_not_of(" \t");
        if (start != std::string::npos && line.compare(start, 4, "cell") == 0) {
            std::size_t after = line.find_first_not_of(" \t", start + 4);
            if (after != std::string::npos && line[after] == '(') {
                found = true;
                break;
            }
        }
    }

    // A cell line inside a comment or string cuts the text short, so fall
    // back to the whole file when the short text does not parse.
    std::optional<Group> library;
    if (found) {
        try {
            Parser parser(text, path, true);
            Group header = parser.parse_library();
            if (parser.stopped())
                library = std::move(header);
        } catch (const Error&) {
        }
    }
    if (!library) {
        std::string rest((std::istreambuf_iterator<char>(stream)), std::istreambuf_iterator<char>());
        text += rest;
        Parser parser(text, path, true);
        library = parser.parse_library();
    }
    check_tables(*library, path);
    return *library;
}

std::string leading_comment(const std::string& text) {
    std::size_t position = 0;
    std::size_t end = 0;
    while (true) {
        std::size_t start = text.find_first_not_of(" \t\r\n", position);
        if (start == std::string::npos || text.compare(start, 2, "/*") != 0)
            break;
        std::size_t close = text.find("*/", start + 2);
        if (close == std::string::npos)
            break;
        end = close + 2;
        position = end;
    }
    std::size_t start = text.find_first_not_of(" \t\r\n");
    if (end == 0 || start == std::string::npos)
        return "";
    return text.substr(start, end - start);
}

double number_value(const std::string& text, const std::string& where) {
    std::size_t start = text.find_first_not_of(" \t\r\n");
    std::size_t end = text.find_last_not_of(" \t\r\n");
    if (start == std::string::npos)
        throw Error(fmt::format("{}: empty number", where));
    std::string word = text.substr(start, end - start + 1);

    // Refuse inf, nan and hexadecimal, which strtod would take
    for (char c : word)
        if (!(std::isdigit(static_cast<unsigned char>(c)) || c == '.' || c == '-' || c == '+' || c == 'e' || c == 'E'))
            throw Error(fmt::format("{}: '{}' is not a number", where, word));
    errno = 0;
    char* stop = nullptr;
    double value = std::strtod(word.c_str(), &stop);
    if (stop != word.c_str() + word.size() || errno == ERANGE || !std::isfinite(value))
        throw Error(fmt::format("{}: '{}' is not a number", where, word));
    return value;
}

std::vector<double> number_list(const std::string& list, const std::string& where) {
    std::vector<double> values;
    std::size_t position = 0;
    while (true) {
        std::size_t comma = list.find(',', position);
        std::string item = list.substr(position, comma == std::string::npos ? std::string::npos : comma - position);
        values.push_back(number_value(item, where));
        if (comma == std::string::npos)
            break;
        position = comma + 1;
    }
    return values;
}

std::vector<double> table_index(const Group& library, const Group& table, const std::string& name,
                                const std::string& where) {
    const Attribute* index = table.find(name);
    if (index == nullptr && !table.names.empty())
        for (const Group* pattern : library.children("lu_table_template"))
            if (!pattern->names.empty() && pattern->names.front() == table.names.front())
                index = pattern->find(name);
    if (index == nullptr || index->values.size() != 1)
        throw Error(fmt::format("{}: no {}", where, name));
    return number_list(index->values.front(), fmt::format("{}: {}", where, name));
}

Table read_table(const Group& library, const Group& group, const std::string& where) {
    Table table;
    table.index_1 = table_index(library, group, "index_1", where);
    table.index_2 = table_index(library, group, "index_2", where);
    const Attribute* values = group.find("values");
    if (values == nullptr || values->values.empty())
        throw Error(fmt::format("{}: no values", where));
    for (std::size_t k = 0; k < values->values.size(); ++k)
        table.values.push_back(number_list(values->values[k], fmt::format("{}: values row {}", where, k + 1)));
    try {
        check_table(table);
    } catch (const std::exception& error) {
        throw Error(fmt::format("{}: {}", where, error.what()));
    }
    return table;
}

}  // namespace jetrim::liberty
