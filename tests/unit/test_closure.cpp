// Library closure tests

#include "kit/error.hpp"
#include "kit/text.hpp"
#include "liberty/closure.hpp"
#include "liberty/reader.hpp"
#include "math/table.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <iostream>
#include <optional>
#include <string>
#include <vector>

using namespace jetrim;

namespace {

const std::string cases = std::string(JETRIM_SOURCE_DIR) + "/tests/cases/liberty/";

// A table whose four corners of every cell differ, so that it is no plane
//
//            0.01 pF  0.05 pF  0.2 pF
//   0.1 ns     0.10     0.30    0.90
//   0.5 ns     0.20     0.45    1.30
//   2.0 ns     0.50     0.90    2.10
Table uneven_table() {
    return {{0.1, 0.5, 2.0}, {0.01, 0.05, 0.2}, {{0.10, 0.30, 0.90}, {0.20, 0.45, 1.30}, {0.50, 0.90, 2.10}}};
}

// A two-point table that reaches 1 ns at the last slew at 0.01 + 0.5 / (last - 0.5) pF
Table straight_table(double last) { return {{0.1, 1.0}, {0.01, 1.01}, {{0.2, 0.6}, {0.5, last}}}; }

void print_miss(const std::string& name, const std::optional<ClosurePoint>& miss) {
    if (miss)
        std::cout << name << ": " << miss->value << " at input " << miss->slew << " and load " << miss->load << "\n";
    else
        std::cout << name << ": closed\n";
}

}  // namespace

TEST(ClosedLoad, OffTheGridInTheLastIntervalOfBothAxes) {
    // At an input of 1.4 ns, 0.6 of the way along the last slew interval, the row reads
    // 0.38, 0.72 and 1.78, and passes 1 ns 0.28 / 1.06 of the way along the last load interval
    double load = closed_load(uneven_table(), 1.4, 1.0, "uneven");
    double expected = 0.05 + 0.15 * 0.28 / 1.06;
    std::cout << "closed at " << load << " pF, by hand " << expected << " pF\n";
    EXPECT_NEAR(load, expected, 1e-12);

    // The slew of 2 ns past the limit would have closed it at 0.0625 pF
    EXPECT_GT(load, 0.0625);
}

TEST(ClosedLoad, OffTheGridInTheFirstLoadInterval) {
    // At 1.4 ns the row passes 0.6 ns 0.22 / 0.34 of the way along the first load interval,
    // before the rows at 0.1 ns (0.125 pF) and 0.5 ns (0.0765 pF)
    double load = closed_load(uneven_table(), 1.4, 0.6, "uneven");
    EXPECT_NEAR(load, 0.01 + 0.04 * 0.22 / 0.34, 1e-12);
}

TEST(ClosedLoad, TableThatNeverPassesGivesItsLastLoad) {
    EXPECT_EQ(closed_load(uneven_table(), 1.4, 1.78, "uneven"), 0.2);
    EXPECT_EQ(closed_load(uneven_table(), 2.0, 2.1, "uneven"), 0.2);
    EXPECT_LT(closed_load(uneven_table(), 2.0, 2.1 * (1 - 1e-7), "uneven"), 0.2);
}

TEST(ClosedLoad, InputLimitPastTheSlewIndexFails) {
    // 2 ns is the last slew, and a ten-digit read-back of it passes
    EXPECT_NO_THROW(closed_load(uneven_table(), 2.0 * (1 + 1e-10), 1.0, "uneven"));
    expect_error([] { closed_load(uneven_table(), 2.0 * (1 + 1e-7), 1.0, "uneven"); },
                 {"uneven: index_1 ends at 2, short of the max_transition of 2", "extrapolate"});
    expect_error([] { closed_load(uneven_table(), 0.05, 1.0, "uneven"); },
                 {"uneven: the max_transition of 0.05 lies below index_1's first point 0.1"});
}

TEST(ClosedLoad, PastTheLimitAtTheFirstLoadFails) {
    // At 1.4 ns the first load gives 0.38 ns
    expect_error([] { closed_load(uneven_table(), 1.4, 0.37, "uneven"); },
                 {"uneven: the transition is 0.38 at input 1.4 and the first load 0.01", "no load is closed"});
    EXPECT_NEAR(closed_load(uneven_table(), 1.4, 0.38, "uneven"), 0.01, 1e-12);
}

TEST(ClosedLoad, LimitNotPositiveFails) {
    expect_error([] { closed_load(uneven_table(), 0, 1.0, "uneven"); }, {"uneven: the input limit 0 is not positive"});
    expect_error([] { closed_load(uneven_table(), 1.4, 0, "uneven"); }, {"uneven: the output limit 0 is not positive"});
}

TEST(ClosedLoad, GarbledTableFailsNamingWhere) {
    Table short_row = uneven_table();
    short_row.values[1].pop_back();
    expect_error([&] { closed_load(short_row, 1.4, 1.0, "cell nokit__inv_2 pin Y"); },
                 {"cell nokit__inv_2 pin Y", "a row has 2 values"});
    Table backward = uneven_table();
    std::swap(backward.index_2[1], backward.index_2[2]);
    expect_error([&] { closed_load(backward, 1.4, 1.0, "cell nokit__inv_2 pin Y"); },
                 {"cell nokit__inv_2 pin Y", "index_2 does not increase"});
}

TEST(ClosureMiss, OffTheGridInTheLastIntervalOfBothAxes) {
    // At 1.4 ns and 0.12 pF, 0.6 and 7/15 along the last intervals: 0.72 + 7/15 of 1.06
    auto miss = closure_miss(uneven_table(), 1.4, 0.12, 1.0, "uneven");
    print_miss("1.4 ns, 0.12 pF", miss);
    ASSERT_TRUE(miss.has_value());
    EXPECT_DOUBLE_EQ(miss->slew, 1.4);
    EXPECT_DOUBLE_EQ(miss->load, 0.12);
    EXPECT_NEAR(miss->value, 0.72 + 7.0 / 15 * 1.06, 1e-12);
}

TEST(ClosureMiss, ClosedTablePassesAndJustPastFailsAtItsPoint) {
    // The closed load of a table is closed
    double load = closed_load(uneven_table(), 1.4, 1.0, "uneven");
    print_miss("at the closed load", closure_miss(uneven_table(), 1.4, load, 1.0, "uneven"));
    EXPECT_FALSE(closure_miss(uneven_table(), 1.4, load, 1.0, "uneven").has_value());
    EXPECT_TRUE(closure_miss(uneven_table(), 1.4, load * (1 + 1e-6), 1.0, "uneven").has_value());

    // The whole table reaches 2.1 ns at its last point, so one value a millionth past fails there
    EXPECT_FALSE(closure_miss(uneven_table(), 2.0, 0.2, 2.1, "uneven").has_value());
    Table corner = uneven_table();
    corner.values[2][2] = 2.1 * (1 + 1e-6);
    auto at_corner = closure_miss(corner, 2.0, 0.2, 2.1, "corner");
    print_miss("last point past", at_corner);
    ASSERT_TRUE(at_corner.has_value());
    EXPECT_EQ(at_corner->slew, 2.0);
    EXPECT_EQ(at_corner->load, 0.2);
    EXPECT_EQ(at_corner->value, 2.1 * (1 + 1e-6));

    // A middle point a millionth past fails there
    Table middle = uneven_table();
    middle.values[1][1] = 2.1 * (1 + 1e-6);
    auto at_middle = closure_miss(middle, 2.0, 0.2, 2.1, "middle");
    print_miss("middle point past", at_middle);
    ASSERT_TRUE(at_middle.has_value());
    EXPECT_EQ(at_middle->slew, 0.5);
    EXPECT_EQ(at_middle->load, 0.05);
}

TEST(ClosureMiss, GreatestMissInBothOrders) {
    // Two points pass 1.5 ns, the greater first along the load axis, then last
    for (bool greater_first : {true, false}) {
        Table table = uneven_table();
        table.values[2][1] = greater_first ? 1.9 : 1.7;
        table.values[2][2] = greater_first ? 1.7 : 1.9;
        auto miss = closure_miss(table, 2.0, 0.2, 1.5, "two misses");
        print_miss(greater_first ? "greater first" : "greater last", miss);
        ASSERT_TRUE(miss.has_value());
        EXPECT_EQ(miss->value, 1.9);
        EXPECT_EQ(miss->load, greater_first ? 0.05 : 0.2);
    }

    // The same along the slew axis
    for (bool greater_first : {true, false}) {
        Table table = uneven_table();
        table.values[1][2] = greater_first ? 2.5 : 2.3;
        table.values[2][2] = greater_first ? 2.3 : 2.5;
        auto miss = closure_miss(table, 2.0, 0.2, 1.5, "two misses");
        ASSERT_TRUE(miss.has_value());
        EXPECT_EQ(miss->value, 2.5);
        EXPECT_EQ(miss->slew, greater_first ? 0.5 : 2.0);
    }
}

TEST(ClosureMiss, LimitPastTheIndexFails) {
    expect_error([] { closure_miss(uneven_table(), 1.4, 0.2 * (1 + 1e-7), 1.0, "uneven"); },
                 {"uneven: index_2 ends at 0.2, short of the max_capacitance of 0.2", "extrapolate"});
    expect_error([] { closure_miss(uneven_table(), 2.5, 0.12, 1.0, "uneven"); },
                 {"uneven: index_1 ends at 2, short of the max_transition of 2.5"});
    expect_error([] { closure_miss(uneven_table(), 1.4, 0, 1.0, "uneven"); },
                 {"uneven: max_capacitance 0 is not positive"});
}

TEST(ClosureMiss, LoadLimitBelowTheLoadIndexFails) {
    // A max_capacitance below the first load is read by extrapolation, as a
    // max_transition below the first slew would be
    expect_error([] { closure_miss(uneven_table(), 0.05, 0.12, 1.0, "uneven"); },
                 {"uneven: the max_transition of 0.05 lies below index_1's first point 0.1"});
    expect_error([] { closure_miss(uneven_table(), 1.4, 0.005, 1.0, "uneven"); },
                 {"uneven", "max_capacitance of 0.005", "index_2's first point 0.01"});
}

TEST(ClosedMaxCapacitance, LeastOfTheTablesInBothOrdersRoundedDown) {
    // The tables close at 0.1766667 pF and 0.26 pF, and six digits down give 0.176666
    Table early = straight_table(3.5);
    Table late = straight_table(2.5);
    EXPECT_NEAR(closed_load(early, 1.0, 1.0, "early"), 0.01 + 0.5 / 3.0, 1e-12);
    EXPECT_NEAR(closed_load(late, 1.0, 1.0, "late"), 0.26, 1e-12);
    for (const auto& tables : {std::vector<Table>{early, late}, std::vector<Table>{late, early}}) {
        double max_capacitance = closed_max_capacitance(tables, 1.0, 1.0, "pin Y");
        std::cout << "max_capacitance " << max_capacitance << " pF\n";
        EXPECT_DOUBLE_EQ(max_capacitance, 0.176666);
    }

    // Three tables, the least in the middle
    EXPECT_DOUBLE_EQ(closed_max_capacitance({late, early, straight_table(3.0)}, 1.0, 1.0, "pin Y"), 0.176666);
}

TEST(ClosedMaxCapacitance, NoTableOrABadTableFails) {
    expect_error([] { closed_max_capacitance({}, 1.0, 1.0, "cell nokit__inv_1 pin Y"); },
                 {"cell nokit__inv_1 pin Y: no transition table to close"});
    Table short_index{{0.1, 0.5}, {0.01, 1.01}, {{0.2, 0.6}, {0.5, 2.5}}};
    expect_error([&] { closed_max_capacitance({straight_table(3.5), short_index}, 1.0, 1.0, "cell nokit__inv_1 pin Y"); },
                 {"cell nokit__inv_1 pin Y table 2: index_1 ends at 0.5, short of the max_transition of 1"});
}

TEST(CheckClosure, ClosedLibraryGivesNoLine) {
    liberty::Group library = liberty::read_file(cases + "closure_closed.lib");
    auto misses = check_closure(library, "closure_closed.lib");
    for (const auto& miss : misses)
        std::cout << miss << "\n";
    EXPECT_TRUE(misses.empty());
    std::cout << "closure_closed.lib is closed\n";
}

TEST(CheckClosure, OpenLibraryNamesCellPinsTableAndPoint) {
    liberty::Group library = liberty::read_file(cases + "closure_open.lib");
    auto misses = check_closure(library, "closure_open.lib");
    for (const auto& miss : misses)
        std::cout << miss << "\n";
    ASSERT_EQ(misses.size(), 1u);
    EXPECT_EQ(misses.front(),
              "closure_open.lib: cell nokit__inv_2 pin Y from A fall_transition: 1.58667 at input transition 1.5 and "
              "load 0.18, past max_transition 1.5 inside max_capacitance 0.18");
}

TEST(CheckClosure, OutputWithoutMaxCapacitanceFails) {
    liberty::Group library = liberty::read_file(cases + "closure_no_max_capacitance.lib");
    expect_error([&] { check_closure(library, "closure_no_max_capacitance.lib"); },
                 {"closure_no_max_capacitance.lib: cell nokit__inv_2 pin Y: no max_capacitance"});
}

TEST(CheckClosure, GarbledNumberFails) {
    liberty::Group library = liberty::read_file(cases + "closure_garbled_max_capacitance.lib");
    expect_error([&] { check_closure(library, "closure_garbled_max_capacitance.lib"); },
                 {"closure_garbled_max_capacitance.lib: cell nokit__inv_2 pin Y: max_capacitance", "0.16x"});

    // Garbled tables fail as they are read
    expect_error([] { liberty::read_file(cases + "closure_garbled_value.lib"); },
                 {"closure_garbled_value.lib:74", "fall_transition", "nokit__inv_2", "'0.85x' is not a number"});
    expect_error([] { liberty::read_file(cases + "closure_short_row.lib"); },
                 {"closure_short_row.lib:73", "fall_transition", "nokit__inv_2", "holds 2 values"});
}

TEST(CheckClosure, MissingLimitOrRelatedPinFails) {
    // Take the closed library's text and drop one line at a time
    std::string text = read_text(cases + "closure_closed.lib");
    auto without = [&](const std::string& line) {
        std::string changed = text;
        std::size_t at = changed.find(line);
        if (at == std::string::npos)
            throw std::runtime_error("no line " + line);
        changed.erase(at, line.size());
        return liberty::parse(changed, "changed.lib");
    };
    expect_error([&] { check_closure(without("    default_max_transition : 1.5000000000;\n"), "changed.lib"); },
                 {"changed.lib: cell nokit__inv_2 pin Y", "no max_transition and no default_max_transition"});
    expect_error([&] {
        std::string changed = text;
        std::size_t at = changed.rfind("related_pin : \"A\"");
        changed.replace(at, 17, "related_pin : \"B\"");
        check_closure(liberty::parse(changed, "changed.lib"), "changed.lib");
    }, {"changed.lib: cell nokit__inv_2 pin Y from B: no pin B"});

    // A library with no output pin has nothing to check
    expect_error([] { check_closure(liberty::read_file(cases + "header_only.lib"), "header_only.lib"); },
                 {"header_only.lib: no output pin to check"});
}
