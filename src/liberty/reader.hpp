// Liberty reader
#pragma once

#include "kit/text.hpp"
#include "math/table.hpp"

#include <string>
#include <vector>

namespace jetrim::liberty {

// A simple attribute `name : value ;` holds one value. A complex attribute
// `name (a, b, ...) ;` holds one value per argument. Quotes are stripped.
// The reader keeps the line of the name and the line each value starts on,
// for messages.
struct Attribute {
    std::string name;
    std::vector<std::string> values;
    bool complex = false;
    int line = 0;
    std::vector<int> lines;
};

// A group `type (names) { ... }`. Attributes and subgroups each keep their
// file order, but the order between an attribute and a subgroup is not kept.
struct Group {
    std::string type;
    std::vector<std::string> names;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;

    // The first attribute of that name, or null
    const Attribute* find(const std::string& name) const;

    // The subgroups of that type in file order
    std::vector<const Group*> children(const std::string& type) const;
};

// Parse the top `library (...) { }` group of a Liberty text and check its
// tables. Errors name the source and the line.
Group parse(const std::string& text, const std::string& source);

// Check every group holding values against its index, taken from the group
// or else from the library template it names. A table over n indices holds
// one row per point of all but the last index, each row one number per
// point of the last. A table without an index ("scalar") holds one number.
// The error names the source and the line of the row at fault.
void check_tables(const Group& library, const std::string& source);

// Read and parse a whole Liberty file.
Group read_file(const std::string& path);

// Read only the library header. Reading stops at the first cell group, so the
// result holds the library attributes and the groups before the first cell,
// with their tables checked.
Group read_header(const std::string& path);


// The comment blocks before the library group, as written, or empty.
std::string leading_comment(const std::string& text);

// Split a Liberty number list "0.1, 0.2, 0.4" into numbers. The error names
// where the list came from.
std::vector<double> number_list(const std::string& list, const std::string& where);

// An index of a table group (index_1, index_2), from the table or else
// from the template it names. The error names where the table came from.
std::vector<double> table_index(const Group& library, const Group& table, const std::string& name,
                                const std::string& where);

// Read a two-index table group with its index from the group or its
// template, checked as check_table does. The error names where it came from.
Table read_table(const Group& library, const Group& group, const std::string& where);

// Read one number, failing unless the whole text is a number.
double number_value(const std::string& text, const std::string& where);

}  // namespace jetrim::liberty
