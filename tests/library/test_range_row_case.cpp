// Range row case

#include "characterize/index_file.hpp"
#include "kit/error.hpp"
#include "liberty/reader.hpp"
#include "math/table.hpp"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <gtest/gtest.h>
#include <iostream>
#include <string>
#include <tuple>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

const char* cell = "sky130_fd_sc_hd__clkinv_2";
constexpr double bound_pct = 5;

void print(const std::string& line) { std::cout << line << std::endl; }

const liberty::Group* named_child(const liberty::Group& group, const std::string& type, const std::string& name) {
    for (const liberty::Group* child : group.children(type))
        if (!child->names.empty() && child->names.front() == name)
            return child;
    return nullptr;
}

// Read one transition table of clkinv_2's arc from A to Y
Table transition_table(const liberty::Group& library, const std::string& name, const std::string& source) {
    const liberty::Group* cell_group = named_child(library, "cell", cell);
    if (cell_group == nullptr)
        throw Error(fmt::format("{}: no cell {}", source, cell));
    const liberty::Group* pin = named_child(*cell_group, "pin", "Y");
    if (pin == nullptr)
        throw Error(fmt::format("{}: {} has no pin Y", source, cell));
    for (const liberty::Group* timing : pin->children("timing")) {
        const liberty::Attribute* related = timing->find("related_pin");
        if (related == nullptr || related->values.size() != 1 || related->values.front() != "A")
            continue;
        auto groups = timing->children(name);
        if (groups.size() != 1)
            throw Error(fmt::format("{}: {} pin Y from A has {} {} tables", source, cell, groups.size(), name));
        std::string where = fmt::format("{}: {} pin Y from A {}", source, cell, name);
        Table table;
        table.index_1 = liberty::table_index(library, *groups.front(), "index_1", where);
        table.index_2 = liberty::table_index(library, *groups.front(), "index_2", where);
        const liberty::Attribute* values = groups.front()->find("values");
        if (values == nullptr)
            throw Error(where + ": no values");
        for (const auto& row : values->values)
            table.values.push_back(liberty::number_list(row, where));
        check_table(table);
        return table;
    }
    throw Error(fmt::format("{}: {} pin Y has no timing group from A", source, cell));
}

// Compare the committed range row of clkinv_2 with the corner's written library
void run_case(const std::string& corner_name) {
    std::string index_path = fmt::format("index/{}/{}.idx", cell, corner_name);
    ASSERT_TRUE(fs::is_regular_file(index_path)) << "index file " << index_path << " not found";
    std::string library_path = fmt::format("build/lib/jetrim_{}.lib", corner_name);
    ASSERT_TRUE(fs::is_regular_file(library_path)) << "library " << library_path << " not found, make libs builds it";

    // Read the committed range and the row of arc A to Y
    IndexFile index = read_index_file(index_path);
    auto arc = index.arcs.find("A Y");
    ASSERT_NE(arc, index.arcs.end()) << index_path << " has no arc A Y";
    const RangeRow& row = arc->second.range;
    ASSERT_FALSE(row.loads.empty()) << index_path << " has no range row";
    double max_transition = index.range.max_transition;
    const std::vector<double>& loads = arc->second.index_2;
    print(fmt::format("{}: {} read, max_transition {:.4g} ns, load axis {:.4g} to {:.4g} pF, range row of {} loads",
                      corner_name, index_path, max_transition, loads.front(), loads.back(), row.loads.size()));

    // Read the library's limit and tables
    liberty::Group library = liberty::read_file(library_path);
    const liberty::Attribute* written = library.find("default_max_transition");
    ASSERT_NE(written, nullptr) << library_path << " has no default_max_transition";
    double written_max_transition = liberty::number_value(written->values.front(), library_path);
    EXPECT_NEAR(written_max_transition, max_transition, 1e-9 * max_transition)
        << library_path << " writes a max_transition other than the committed index's";
    Table rise = transition_table(library, "rise_transition", library_path);
    Table fall = transition_table(library, "fall_transition", library_path);

    // Compare each row load inside the axis at the input's max_transition. The
    // axis's ends are skipped, because the table holds a point at the same
    // input and load there, which gave the row's own value in a trial run.
    int compared = 0;
    for (std::size_t k = 0; k < row.loads.size(); ++k) {
        double load = row.loads[k];
        if (load <= loads.front() * (1 + 1e-9) || load >= loads.back() * (1 - 1e-9))
            continue;
        ++compared;
        for (const auto& [edge, table, simulated] :
             {std::tuple{"rise", &rise, row.rise[k]}, std::tuple{"fall", &fall, row.fall[k]}}) {
            double read = interpolate(*table, max_transition, load);
            double error = (read / simulated - 1) * 100;
            print(fmt::format("{}: {} transition at {:.4g} ns and {:.4g} pF: range row {:.4g} ns, library {:.4g} ns, "
                              "{:+.2f}%",
                              corner_name, edge, max_transition, load, simulated, read, error));
            EXPECT_LE(std::fabs(error), bound_pct)
                << corner_name << " " << edge << " transition at " << load << " pF";
        }
    }
    print(fmt::format("{}: {} of the row's {} loads lie inside the load axis", corner_name, compared,
                      row.loads.size()));
    EXPECT_GT(compared, 0) << corner_name << ": no load of the range row lies inside the load axis";
}

// Fail with the one line of a failed read
void checked_case(const std::string& corner_name) {
    try {
        run_case(corner_name);
    } catch (const Error& error) {
        ADD_FAILURE() << error.what();
    }
}

}  // namespace

TEST(RangeRowCase, RowAgreesWithTheLibraryAt_tt_025C_1v20) { checked_case("tt_025C_1v20"); }

TEST(RangeRowCase, RowAgreesWithTheLibraryAt_tt_025C_1v50) { checked_case("tt_025C_1v50"); }

TEST(RangeRowCase, RowAgreesWithTheLibraryAt_tt_025C_0v90) { checked_case("tt_025C_0v90"); }

TEST(RangeRowCase, RowAgreesWithTheLibraryAt_ss_100C_1v20) { checked_case("ss_100C_1v20"); }

TEST(RangeRowCase, RowAgreesWithTheLibraryAt_tt_150C_1v80) { checked_case("tt_150C_1v80"); }

TEST(RangeRowCase, RowAgreesWithTheLibraryAt_tt_025C_1v20_vpb1v50) { checked_case("tt_025C_1v20_vpb1v50"); }
