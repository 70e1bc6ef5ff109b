// Liberty cell tests

#include "characterize/liberty_cell.hpp"
#include "kit/error.hpp"
#include "liberty/reader.hpp"
#include "liberty/style.hpp"
#include "liberty/writer.hpp"

#include "expect_error.hpp"

#include <filesystem>
#include <gtest/gtest.h>
#include <iostream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace jetrim;

namespace {

const char* cell_name = "nokit__nand2_1";

// An arc over slews in ns and loads in pF, with tables in seconds and farads
// as characterize_arc leaves them. Each table is a plane of its own scale,
// 0.02 + 0.3 slew + slope load ns times 1 (cell_rise), 1.1 (cell_fall), 1.2
// (rise_transition) or 1.3 (fall_transition).
ArcResult arc_of(const std::string& input, const std::string& output, const std::vector<double>& slews,
                 const std::vector<double>& loads, double slope = 4.0) {
    ArcResult arc;
    arc.spec.input = input;
    arc.spec.output = output;
    arc.spec.timing_sense = "negative_unate";
    arc.index = {slews, loads, first_step_divisor, {}};
    for (double slew : slews)
        arc.tables.index_1.push_back(slew * 1e-9);
    for (double load : loads)
        arc.tables.index_2.push_back(load * 1e-12);
    double scale = 1.0;
    for (Table* table : {&arc.tables.cell_rise, &arc.tables.cell_fall, &arc.tables.rise_transition,
                         &arc.tables.fall_transition}) {
        table->index_1 = arc.tables.index_1;
        table->index_2 = arc.tables.index_2;
        for (double slew : slews) {
            std::vector<double> row;
            for (double load : loads)
                row.push_back(scale * (0.02 + 0.3 * slew + slope * load) * 1e-9);
            table->values.push_back(row);
        }
        scale += 0.1;
    }
    return arc;
}

// A two-input cell with capacitances given in fF
struct Measured {
    CellSetup setup;
    CellResult result;
    std::vector<bool> written;
};

Measured two_inputs(double rise_a, double fall_a, double rise_b, double fall_b) {
    Measured measured;
    measured.setup.cell = cell_name;
    measured.setup.inputs = {"A", "B"};
    measured.setup.outputs = {"Y"};
    measured.result.cell = cell_name;
    measured.result.functions["Y"] = "(!A) | (!B)";
    measured.result.capacitances["A"] = {rise_a * 1e-15, fall_a * 1e-15};
    measured.result.capacitances["B"] = {rise_b * 1e-15, fall_b * 1e-15};
    return measured;
}

void add_arc(Measured& measured, const ArcResult& arc, bool written) {
    measured.result.arcs.push_back(arc);
    measured.written.push_back(written);
}

// Write the cell through the Liberty writer, read the file back and return
// its cell group
liberty::Group written_cell(const liberty::Cell& cell, const std::string& file_name) {
    liberty::HeaderStyle style =
        liberty::read_style(liberty::read_file(std::string(JETRIM_SOURCE_DIR) + "/tests/cases/liberty/header.lib"));
    liberty::OperatingPoint point;
    point.name = "nokit_tt_030C_1v70";
    point.process_name = "tt";
    point.voltage = 1.7;
    point.temperature = 30;
    point.vpb = 1.7;
    std::string path = "build/runs/test/liberty_cell/" + file_name;
    fs::remove(path);
    liberty::write_file(path, liberty::write_library("nokit_tt_030C_1v70", style, point, {cell}));
    std::cout << "wrote and read back " << path << "\n";
    liberty::Group library = liberty::read_file(path);
    auto cells = library.children("cell");
    if (cells.size() != 1 || cells.front()->names.front() != cell.name)
        throw std::runtime_error(path + " does not hold the one cell " + cell.name);
    return *cells.front();
}

const liberty::Group* pin_of(const liberty::Group& cell, const std::string& name) {
    for (const liberty::Group* pin : cell.children("pin"))
        if (pin->names.front() == name)
            return pin;
    ADD_FAILURE() << "no pin " << name;
    return nullptr;
}

double number_of(const liberty::Group& group, const std::string& name) {
    const liberty::Attribute* attribute = group.find(name);
    if (attribute == nullptr)
        throw std::runtime_error("no attribute " + name + " in " + group.names.front());
    return liberty::number_value(attribute->values.front(), name);
}

std::vector<std::string> related_pins(const liberty::Group& pin) {
    std::vector<std::string> pins;
    for (const liberty::Group* timing : pin.children("timing"))
        pins.push_back(timing->find("related_pin")->values.front());
    return pins;
}

const std::vector<double> slews{0.01, 0.1, 1.5};

// The load at which a fall_transition of arc_of reaches 1.5 ns with the input at 1.5 ns
double closing_load(double slope) { return (1.5 / 1.3 - 0.02 - 0.3 * 1.5) / slope; }

}  // namespace

TEST(LibertyCell, CapacitanceIsTheMeanOfRiseAndFallInBothOrders) {
    // A rises 2 fF and falls 3.2 fF, B the other way round
    Measured measured = two_inputs(2.0, 3.2, 3.2, 2.0);
    add_arc(measured, arc_of("A", "Y", slews, {0.0005, 0.01, 0.2}), true);
    add_arc(measured, arc_of("B", "Y", slews, {0.0005, 0.01, 0.2}), true);
    liberty::Cell cell = liberty_cell_of(measured.setup, 3.75, measured.result, measured.written, 1.5);
    liberty::Group group = written_cell(cell, "mean.lib");

    for (const char* name : {"A", "B"}) {
        const liberty::Group* pin = pin_of(group, name);
        ASSERT_NE(pin, nullptr);
        double capacitance = number_of(*pin, "capacitance");
        double rise = number_of(*pin, "rise_capacitance");
        double fall = number_of(*pin, "fall_capacitance");
        std::cout << name << " in the file: rise " << rise << " pF, fall " << fall << " pF, capacitance " << capacitance
                  << " pF, expected 0.0026\n";
        EXPECT_NEAR(capacitance, 0.0026, 1e-12) << name;
        EXPECT_NEAR(capacitance, (rise + fall) / 2, 1e-12) << name;
    }
    EXPECT_NEAR(number_of(*pin_of(group, "A"), "rise_capacitance"), 0.002, 1e-12);
    EXPECT_NEAR(number_of(*pin_of(group, "A"), "fall_capacitance"), 0.0032, 1e-12);
    EXPECT_NEAR(number_of(*pin_of(group, "B"), "rise_capacitance"), 0.0032, 1e-12);
    EXPECT_NEAR(number_of(*pin_of(group, "B"), "fall_capacitance"), 0.002, 1e-12);
}

TEST(LibertyCell, MaxCapacitanceIsTheLeastLastLoadInBothOrders) {
    // The arcs end at 0.2 pF and 0.15 pF, first in one order, then the other.
    // The tables of the first pass 1.5 ns at 0.171 pF, so the second's last load stays the least.
    for (bool larger_first : {true, false}) {
        Measured measured = two_inputs(2.0, 2.0, 2.0, 2.0);
        ArcResult larger = arc_of("A", "Y", slews, {0.0005, 0.01, 0.2});
        ArcResult smaller = arc_of("B", "Y", slews, {0.0005, 0.01, 0.15});
        add_arc(measured, larger_first ? larger : smaller, true);
        add_arc(measured, larger_first ? smaller : larger, true);
        liberty::Cell cell = liberty_cell_of(measured.setup, 3.75, measured.result, measured.written, 1.5);
        liberty::Group group = written_cell(cell, larger_first ? "least_second.lib" : "least_first.lib");

        const liberty::Group* pin = pin_of(group, "Y");
        ASSERT_NE(pin, nullptr);
        double max_capacitance = number_of(*pin, "max_capacitance");
        std::cout << (larger_first ? "0.2 pF arc first" : "0.15 pF arc first") << ": max_capacitance "
                  << max_capacitance << " pF in the file, expected 0.15\n";
        EXPECT_NEAR(max_capacitance, 0.15, 1e-12);
        EXPECT_EQ(pin->children("timing").size(), 2u);
    }
}

TEST(LibertyCell, MaxCapacitanceIsWhereTheOutputReachesMaxTransitionInBothOrders) {
    // Both arcs end at 0.2 pF, and their fall_transition reaches 1.5 ns at 0.171 pF and 0.137 pF
    for (bool steeper_first : {true, false}) {
        Measured measured = two_inputs(2.0, 2.0, 2.0, 2.0);
        ArcResult gentle = arc_of("A", "Y", slews, {0.0005, 0.01, 0.2}, 4.0);
        ArcResult steeper = arc_of("B", "Y", slews, {0.0005, 0.01, 0.2}, 5.0);
        add_arc(measured, steeper_first ? steeper : gentle, true);
        add_arc(measured, steeper_first ? gentle : steeper, true);
        liberty::Cell cell = liberty_cell_of(measured.setup, 3.75, measured.result, measured.written, 1.5);
        liberty::Group group = written_cell(cell, steeper_first ? "closed_steeper_first.lib" : "closed_gentle_first.lib");

        double max_capacitance = number_of(*pin_of(group, "Y"), "max_capacitance");
        std::cout << (steeper_first ? "steeper arc first" : "gentler arc first") << ": max_capacitance "
                  << max_capacitance << " pF, the steeper arc reaches 1.5 ns at " << closing_load(5.0) << " pF\n";
        EXPECT_NEAR(max_capacitance, 0.136769, 1e-12);
        EXPECT_LE(max_capacitance, closing_load(5.0));
        EXPECT_GT(max_capacitance + 1e-6, closing_load(5.0));
    }
}

TEST(LibertyCell, MaxCapacitanceIsALoadWhereTheOutputReachesMaxTransition) {
    // The last slew is 1.5 ns and the last load 0.2 pF, and fall_transition reaches 1.5 ns at 0.171 pF
    Measured measured = two_inputs(2.0, 2.0, 2.0, 2.0);
    add_arc(measured, arc_of("A", "Y", slews, {0.0005, 0.01, 0.2}), true);
    add_arc(measured, arc_of("B", "Y", slews, {0.0005, 0.01, 0.2}), true);
    liberty::Cell cell = liberty_cell_of(measured.setup, 3.75, measured.result, measured.written, 1.5);
    liberty::Group group = written_cell(cell, "last_load.lib");

    const liberty::Group* pin = pin_of(group, "Y");
    ASSERT_NE(pin, nullptr);
    double max_capacitance = number_of(*pin, "max_capacitance");
    std::cout << "last slew 1.5 ns, last load 0.2 pF: max_capacitance " << max_capacitance
              << " pF in the file, fall_transition reaches 1.5 ns at " << closing_load(4.0) << " pF\n";
    EXPECT_NEAR(max_capacitance, 0.170961, 1e-12);

    // Check that the written max_capacitance is closed and a millionth of a pF more is not
    auto fall_transition = [](double load) { return 1.3 * (0.02 + 0.3 * 1.5 + 4.0 * load); };
    EXPECT_LE(fall_transition(max_capacitance), 1.5);
    EXPECT_GT(fall_transition(max_capacitance + 1e-6), 1.5);

    // Check that the written tables are in ns and pF
    const liberty::Group* table = pin->children("timing").front()->children("cell_rise").front();
    auto index_1 = liberty::number_list(table->find("index_1")->values.front(), "index_1");
    auto index_2 = liberty::number_list(table->find("index_2")->values.front(), "index_2");
    auto first_row = liberty::number_list(table->find("values")->values.front(), "values");
    std::cout << "cell_rise in the file: last slew " << index_1.back() << ", last load " << index_2.back()
              << ", first value " << first_row.front() << "\n";
    EXPECT_NEAR(index_1.back(), 1.5, 1e-12);
    EXPECT_NEAR(index_2.back(), 0.2, 1e-12);
    EXPECT_NEAR(first_row.front(), 0.02 + 0.3 * 0.01 + 4.0 * 0.0005, 1e-12);
}

TEST(LibertyCell, LeftOutArcDoesNotCountInEitherOrder) {
    // The left-out arc ends at 0.1 pF, below the written arc's 0.15 pF, and both stay within 1.5 ns
    for (bool left_out_first : {true, false}) {
        Measured measured = two_inputs(2.0, 2.0, 2.0, 2.0);
        ArcResult left_out = arc_of("A", "Y", slews, {0.0005, 0.01, 0.1});
        ArcResult kept = arc_of("B", "Y", slews, {0.0005, 0.01, 0.15});
        if (left_out_first) {
            add_arc(measured, left_out, false);
            add_arc(measured, kept, true);
        } else {
            add_arc(measured, kept, true);
            add_arc(measured, left_out, false);
        }
        liberty::Cell cell = liberty_cell_of(measured.setup, 3.75, measured.result, measured.written, 1.5);
        liberty::Group group = written_cell(cell, left_out_first ? "left_out_first.lib" : "left_out_last.lib");

        const liberty::Group* pin = pin_of(group, "Y");
        ASSERT_NE(pin, nullptr);
        double max_capacitance = number_of(*pin, "max_capacitance");
        auto related = related_pins(*pin);
        std::cout << (left_out_first ? "left-out arc first" : "left-out arc last") << ": max_capacitance "
                  << max_capacitance << " pF, " << related.size() << " timing group(s)\n";
        EXPECT_NEAR(max_capacitance, 0.15, 1e-12);
        EXPECT_EQ(related, std::vector<std::string>{"B"});
    }
}

TEST(LibertyCell, EachOutputTakesOnlyItsOwnArcs) {
    // Give X an arc ending at 0.1 pF, within 1.5 ns, and Y arcs ending at 0.3 pF and 0.25 pF, whose
    // fall_transition reaches 1.5 ns at 0.171 pF and 0.152 pF
    Measured measured = two_inputs(2.0, 2.0, 2.0, 2.0);
    measured.setup.outputs = {"X", "Y"};
    measured.result.functions["X"] = "(A)";
    add_arc(measured, arc_of("A", "X", slews, {0.0005, 0.01, 0.1}), true);
    add_arc(measured, arc_of("A", "Y", slews, {0.0005, 0.01, 0.3}), true);
    add_arc(measured, arc_of("B", "Y", slews, {0.0005, 0.01, 0.25}, 4.5), true);
    liberty::Cell cell = liberty_cell_of(measured.setup, 3.75, measured.result, measured.written, 1.5);
    liberty::Group group = written_cell(cell, "two_outputs.lib");

    double x = number_of(*pin_of(group, "X"), "max_capacitance");
    double y = number_of(*pin_of(group, "Y"), "max_capacitance");
    std::cout << "max_capacitance of X " << x << " pF (expected 0.1), of Y " << y << " pF (expected 0.151965)\n";
    EXPECT_NEAR(x, 0.1, 1e-12);
    EXPECT_NEAR(y, 0.151965, 1e-12);
    EXPECT_EQ(related_pins(*pin_of(group, "X")), std::vector<std::string>{"A"});
    EXPECT_EQ(related_pins(*pin_of(group, "Y")), (std::vector<std::string>{"A", "B"}));
}

TEST(LibertyCell, InputWithoutCapacitanceFails) {
    Measured measured = two_inputs(2.0, 2.0, 2.0, 2.0);
    measured.result.capacitances.erase("B");
    add_arc(measured, arc_of("A", "Y", slews, {0.0005, 0.01, 0.2}), true);
    expect_error([&] { liberty_cell_of(measured.setup, 3.75, measured.result, measured.written, 1.5); },
                 {"nokit__nand2_1", "input B", "no measured capacitance"});
}

TEST(LibertyCell, OutputWithoutFunctionFails) {
    Measured measured = two_inputs(2.0, 2.0, 2.0, 2.0);
    measured.result.functions.clear();
    add_arc(measured, arc_of("A", "Y", slews, {0.0005, 0.01, 0.2}), true);
    expect_error([&] { liberty_cell_of(measured.setup, 3.75, measured.result, measured.written, 1.5); },
                 {"nokit__nand2_1", "output Y", "no function"});
}

TEST(LibertyCell, WrittenListOfAnotherLengthFails) {
    Measured measured = two_inputs(2.0, 2.0, 2.0, 2.0);
    add_arc(measured, arc_of("A", "Y", slews, {0.0005, 0.01, 0.2}), true);
    measured.written.push_back(true);
    expect_error([&] { liberty_cell_of(measured.setup, 3.75, measured.result, measured.written, 1.5); },
                 {"nokit__nand2_1", "1 arcs measured but 2"});
}

TEST(LibertyCell, ArcWithoutLoadIndexFails) {
    // The written tables carry the load index that max_capacitance is read from
    Measured measured = two_inputs(2.0, 2.0, 2.0, 2.0);
    ArcResult arc = arc_of("A", "Y", slews, {0.0005, 0.01, 0.2});
    arc.tables.rise_transition.index_2.clear();
    add_arc(measured, arc, true);
    expect_error([&] { liberty_cell_of(measured.setup, 3.75, measured.result, measured.written, 1.5); },
                 {"nokit__nand2_1", "pin Y", "index_2"});
}

TEST(LibertyCell, MaxTransitionPastTheSlewIndexFails) {
    // The tables end at 1.5 ns, so a max_transition of 1.6 ns would be read by extrapolation
    Measured measured = two_inputs(2.0, 2.0, 2.0, 2.0);
    add_arc(measured, arc_of("A", "Y", slews, {0.0005, 0.01, 0.2}), true);
    expect_error([&] { liberty_cell_of(measured.setup, 3.75, measured.result, measured.written, 1.6); },
                 {"nokit__nand2_1 pin Y", "index_1 ends at 1.5, short of the max_transition of 1.6"});
}
