// Deck wiring

#include "characterize/arc.hpp"
#include "characterize/capacitance.hpp"
#include "characterize/context.hpp"
#include "characterize/truth.hpp"
#include "kit/corner.hpp"
#include "spice/template.hpp"

#include "inverter_arc.hpp"

#include <gtest/gtest.h>
#include <map>
#include <sstream>

using namespace jetrim;

namespace {

// A two-input cell with the kit's port order, under a made-up name
CellSetup two_input_setup(const std::string& corner_name) {
    CellSetup setup = inverter_setup(corner_name);
    setup.cell = "nokit__nand2_1";
    setup.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
    setup.inputs = {"A", "B"};
    return setup;
}

// Build a two-input truth table from a function of the vector's bits
TruthTable two_input_table(int (*function)(int a, int b)) {
    TruthTable table;
    table.inputs = {"A", "B"};
    table.outputs = {"Y"};
    for (int k = 0; k < 4; ++k)
        table.levels.push_back({function(k & 1, (k >> 1) & 1)});
    return table;
}

// Map each port of an instance line to its node, in the set-up's port order
std::map<std::string, std::string> instance_nodes(const std::string& deck, const std::string& instance,
                                                  const CellSetup& setup) {
    std::istringstream lines(deck);
    std::string line;
    std::map<std::string, std::string> nodes;
    int found = 0;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (first != instance)
            continue;
        ++found;
        std::vector<std::string> fields;
        std::string word;
        while (words >> word)
            fields.push_back(word);
        EXPECT_EQ(fields.size(), setup.ports.size() + 1) << line;
        EXPECT_EQ(fields.back(), setup.cell) << line;
        for (std::size_t k = 0; k < setup.ports.size() && k < fields.size(); ++k)
            nodes[setup.ports[k]] = fields[k];
    }
    EXPECT_EQ(found, 1) << "instance " << instance;
    return nodes;
}

// Find the node a voltage source drives and its value, by the source's name
std::pair<std::string, std::string> source_line(const std::string& deck, const std::string& name) {
    std::istringstream lines(deck);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string first, node, ground, value;
        words >> first >> node >> ground >> value;
        if (first == name) {
            EXPECT_EQ(ground, "0") << line;
            return {node, value};
        }
    }
    ADD_FAILURE() << "no source " << name;
    return {};
}

// Fill the point placeholders of the arc deck with one dummy point
std::string render_arc_deck(std::map<std::string, std::string> values) {
    for (const char* name : {"loads", "steps", "halves"})
        values[name] = " 1e-12 0";
    for (const char* name : {"rise_shapes", "fall_shapes", "rise_levels", "fall_levels"})
        values[name] = " 0 1 0";
    for (const char* name : {"rise_shape_of", "fall_shape_of"})
        values[name] = " 0 0";
    for (const char* name : {"rise_spans", "fall_spans"})
        values[name] = " 1e-12 0";
    values["rise_count"] = "2";
    values["fall_count"] = "2";
    values["points"] = "1";
    return render_deck("arc.sp", values);
}

// Expect the load instance on the output of the cell under test
void expect_load_on_output(const std::string& deck, const std::string& name, const CellSetup& setup,
                           const ArcSpec& arc) {
    auto dut = instance_nodes(deck, "xdut", setup);
    auto load = instance_nodes(deck, "xload", setup);
    std::cout << name << " " << arc.input << " to " << arc.output << ": xdut " << arc.output << " on "
              << dut[arc.output] << ", xload " << arc.input << " on " << load[arc.input] << "\n";

    // The source drives the input, and the load's same input hangs on the output
    EXPECT_EQ(source_line(deck, "vin").first, dut[arc.input]) << name;
    EXPECT_EQ(load[arc.input], dut[arc.output]) << name;
    EXPECT_NE(load[arc.input], dut[arc.input]) << name;

    // The load's outputs float on nodes of their own
    for (const auto& output : setup.outputs) {
        for (const auto& [port, node] : dut)
            EXPECT_NE(load[output], node) << name << ": load output " << output << " on the cell's " << port;
        EXPECT_NE(load[output], "0") << name;
    }

    // The rails and side inputs are shared with the cell under test
    for (const auto& port : setup.ports) {
        bool input = std::find(setup.inputs.begin(), setup.inputs.end(), port) != setup.inputs.end();
        bool output = std::find(setup.outputs.begin(), setup.outputs.end(), port) != setup.outputs.end();
        if (port == arc.input || output)
            continue;
        EXPECT_EQ(load[port], dut[port]) << name << ": " << (input ? "side input " : "rail ") << port;
    }
}

}  // namespace

TEST(Wiring, CapacitanceLoadTakesTheOutputOfAnInverter) {
    CellSetup setup = inverter_setup();
    ArcSpec arc = inverter_arc();
    std::string deck = render_deck("capacitance.sp", capacitance_deck_values(setup, arc, Thresholds{}, 1e-9));
    expect_load_on_output(deck, "capacitance.sp", setup, arc);
    std::string ac_deck = render_deck("capacitance_ac.sp", ac_capacitance_deck_values(setup, arc, Thresholds{}));
    expect_load_on_output(ac_deck, "capacitance_ac.sp", setup, arc);
}

TEST(Wiring, CapacitanceLoadTakesTheOutputForEachInput) {
    CellSetup setup = two_input_setup("tt_025C_1v20");
    auto arcs = find_arcs(two_input_table([](int a, int b) { return 1 - (a & b); }));
    ASSERT_EQ(arcs.size(), 2u);
    for (const auto& arc : arcs) {
        std::string deck =
            render_deck("capacitance.sp", capacitance_deck_values(setup, arc, Thresholds{}, 1e-9));
        expect_load_on_output(deck, "capacitance.sp", setup, arc);
        std::string ac_deck = render_deck("capacitance_ac.sp", ac_capacitance_deck_values(setup, arc, Thresholds{}));
        expect_load_on_output(ac_deck, "capacitance_ac.sp", setup, arc);
    }
}

TEST(Wiring, SideSourcesHoldTheSensitisingLevel) {
    // A NAND is sensitised with its side input high, a NOR with it low
    struct Case {
        std::string name;
        int (*function)(int, int);
        int side_level;
    };
    CellSetup setup = two_input_setup("tt_025C_1v20");
    for (const Case& item : {Case{"nand", [](int a, int b) { return 1 - (a & b); }, 1},
                             Case{"nor", [](int a, int b) { return 1 - (a | b); }, 0}}) {
        auto arcs = find_arcs(two_input_table(item.function));
        ASSERT_EQ(arcs.size(), 2u) << item.name;
        for (const auto& arc : arcs) {
            ASSERT_EQ(arc.states.size(), 1u) << item.name;
            std::string side = arc.input == "A" ? "B" : "A";
            std::string level = item.side_level ? "1.2" : "0";

            // Check the arc deck and both capacitance decks
            std::map<std::string, std::string> decks{
                {"arc.sp", render_arc_deck(arc_deck_values(setup, arc, arc.states.front(), 0, Thresholds{}))},
                {"capacitance.sp", render_deck("capacitance.sp", capacitance_deck_values(setup, arc, Thresholds{}, 1e-9))},
                {"capacitance_ac.sp", render_deck("capacitance_ac.sp", ac_capacitance_deck_values(setup, arc, Thresholds{}))}};
            for (const auto& [name, deck] : decks) {
                auto [node, value] = source_line(deck, "vside_" + pin_node(side));
                std::cout << item.name << " " << name << " " << arc.input << " to Y: side input " << side << " on "
                          << node << " at " << value << " V\n";
                EXPECT_EQ(node, pin_node(side)) << item.name << " " << name;
                EXPECT_EQ(value, level) << item.name << " " << name << " " << arc.input;
                EXPECT_EQ(instance_nodes(deck, "xdut", setup)[side], node) << item.name << " " << name;
                EXPECT_EQ(deck.find("vside_" + pin_node(arc.input) + " "), std::string::npos)
                    << item.name << " " << name << ": the switching input is held";
            }
        }
    }
}
