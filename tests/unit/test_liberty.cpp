// Liberty module tests

#include "characterize/kit_index.hpp"
#include "kit/error.hpp"
#include "kit/version.hpp"
#include "liberty/merge.hpp"
#include "liberty/reader.hpp"
#include "liberty/style.hpp"
#include "liberty/writer.hpp"

#include "expect_error.hpp"

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <iostream>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <string>
#include <vector>

#include <sys/wait.h>
#include <unistd.h>

using namespace jetrim;
using namespace jetrim::liberty;

namespace {

std::string case_path(const std::string& name) {
    return std::string(JETRIM_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

// A scratch folder removed at the end of a test
class ScratchFolder {
public:
    ScratchFolder() {
        static int count = 0;
        path_ = std::filesystem::temp_directory_path() /
                ("jetrim_liberty_" + std::to_string(getpid()) + "_" + std::to_string(count++));
        std::filesystem::remove_all(path_);
        std::filesystem::create_directories(path_);
    }
    ~ScratchFolder() {
        std::error_code ignored;
        std::filesystem::remove_all(path_, ignored);
    }
    std::string file(const std::string& name) const { return (path_ / name).string(); }

private:
    std::filesystem::path path_;
};

std::string remove_line(const std::string& text, const std::string& holding) {
    std::size_t at = text.find(holding);
    EXPECT_NE(at, std::string::npos) << holding;
    std::size_t start = text.rfind('\n', at) + 1;
    std::size_t end = text.find('\n', at);
    return text.substr(0, start) + text.substr(end + 1);
}

std::string replace_once(const std::string& text, const std::string& from, const std::string& to) {
    std::size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at == std::string::npos)
        return text;
    return text.substr(0, at) + to + text.substr(at + from.size());
}

HeaderStyle test_style() {
    return read_style(read_file(case_path("header.lib")));
}

// A geometric index from first to last
std::vector<double> spread(double first, double last, std::size_t count) {
    std::vector<double> index;
    for (std::size_t k = 0; k < count; ++k)
        index.push_back(first * std::pow(last / first, double(k) / double(count - 1)));
    return index;
}

Table make_table(std::size_t rows, std::size_t columns, double max_load, double scale) {
    Table table;
    table.index_1 = spread(0.01, 1.5, rows);
    table.index_2 = spread(0.0005, max_load, columns);
    for (double slew : table.index_1) {
        std::vector<double> row;
        for (double load : table.index_2)
            row.push_back(scale * (0.02 + 0.3 * slew + 4.0 * load));
        table.values.push_back(row);
    }
    return table;
}

Cell make_cell(const std::string& name, std::size_t rows, std::size_t columns, double max_load) {
    Cell cell;
    cell.name = name;
    cell.area = 3.75;
    cell.inputs.push_back({"A", 0.0021, 0.0022, 0.002, 1.5});
    OutputPin output{"Y", "(!A)", max_load, 1.5, {}};
    Arc arc;
    arc.related_pin = "A";
    arc.timing_sense = "negative_unate";
    arc.cell_rise = make_table(rows, columns, max_load, 1.0);
    arc.cell_fall = make_table(rows, columns, max_load, 0.9);
    arc.rise_transition = make_table(rows, columns, max_load, 1.2);
    arc.fall_transition = make_table(rows, columns, max_load, 1.1);
    output.arcs.push_back(arc);
    cell.outputs.push_back(output);
    return cell;
}

Cell make_gate(const std::string& name) {
    Cell cell = make_cell(name, 7, 7, 0.15);
    cell.inputs.push_back({"B", 0.0019, 0.002, 0.0018, 1.5});
    Arc arc = cell.outputs.front().arcs.front();
    arc.related_pin = "B";
    arc.when = "A";
    arc.timing_sense = "positive_unate";
    cell.outputs.front().function = "(A&B)";
    cell.outputs.front().arcs.front().when = "B";
    cell.outputs.front().arcs.front().timing_sense = "positive_unate";
    cell.outputs.front().arcs.push_back(arc);
    return cell;
}

OperatingPoint make_point() {
    OperatingPoint point;
    point.name = "nokit_tt_030C_1v70";
    point.process_name = "tt";
    point.process = process_value("tt");
    point.voltage = 1.7;
    point.temperature = 30;
    point.vpb = 1.7;
    point.extrapolated = false;
    return point;
}

std::vector<double> numbers_of(const Group& group, const std::string& name) {
    const Attribute* attribute = group.find(name);
    EXPECT_NE(attribute, nullptr) << name;
    if (attribute == nullptr)
        return {};
    return number_list(attribute->values.front(), name);
}

void expect_near_all(const std::vector<double>& got, const std::vector<double>& want) {
    ASSERT_EQ(got.size(), want.size());
    for (std::size_t k = 0; k < got.size(); ++k)
        EXPECT_NEAR(got[k], want[k], 1e-9 * std::max(1.0, std::fabs(want[k])));
}

const Group* cell_of(const Group& library, const std::string& name) {
    for (const Group* cell : library.children("cell"))
        if (cell->names.front() == name)
            return cell;
    return nullptr;
}

std::vector<std::string> names_of(const Group& library, const std::string& type) {
    std::vector<std::string> names;
    for (const Group* group : library.children(type))
        names.push_back(group->names.front());
    return names;
}

double voltage_of(const Group& library, const std::string& rail) {
    for (const auto& attribute : library.attributes)
        if (attribute.name == "voltage_map" && attribute.values.front() == rail)
            return number_value(attribute.values.at(1), rail);
    ADD_FAILURE() << "no voltage_map for " << rail;
    return -1;
}

struct RunResult {
    int status = -1;
    std::string output;
};

RunResult run_command(const std::string& command) {
    RunResult result;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (pipe == nullptr)
        return result;
    char buffer[4096];
    std::size_t count = 0;
    while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0)
        result.output.append(buffer, count);
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

// Read a library with OpenSTA and expect no warning and every cell
void expect_sta_reads(const ScratchFolder& folder, const std::string& library_path, const std::string& library_name,
                      std::size_t cell_count) {
    std::string script = folder.file("read.tcl");
    std::ofstream(script) << "read_liberty " << library_path << "\n"
                          << "puts \"jetrim cells [llength [get_lib_cells " << library_name << "/*]]\"\n";
    RunResult result = run_command("sta -no_init -exit " + script);
    ASSERT_EQ(result.status, 0) << "sta did not run: " << result.output;
    EXPECT_EQ(result.output.find("Warning"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("Error"), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("jetrim cells " + std::to_string(cell_count)), std::string::npos) << result.output;
}

}  // namespace

// Reader

TEST(LibertyReader, ReadsHeaderFile) {
    Group library = read_file(case_path("header.lib"));
    EXPECT_EQ(library.type, "library");
    ASSERT_EQ(library.names.size(), 1u);
    EXPECT_EQ(library.names.front(), "nokit_tt_030C_1v70");

    const Attribute* time_unit = library.find("time_unit");
    ASSERT_NE(time_unit, nullptr);
    EXPECT_FALSE(time_unit->complex);
    EXPECT_EQ(time_unit->values, std::vector<std::string>{"1ns"});

    const Attribute* load = library.find("capacitive_load_unit");
    ASSERT_NE(load, nullptr);
    EXPECT_TRUE(load->complex);
    EXPECT_EQ(load->values, (std::vector<std::string>{"1.0000000000", "pf"}));

    const Attribute* define = library.find("define");
    ASSERT_NE(define, nullptr);
    EXPECT_EQ(define->values, (std::vector<std::string>{"def_sim_opt", "library", "string"}));
    EXPECT_EQ(library.find("default_wire_load_mode")->values.front(), "top");
    EXPECT_EQ(library.find("no_such_attribute"), nullptr);

    // Check the nested groups
    auto wire_loads = library.children("wire_load");
    ASSERT_EQ(wire_loads.size(), 1u);
    EXPECT_EQ(wire_loads.front()->find("fanout_length")->values, (std::vector<std::string>{"1", "20.0"}));
    EXPECT_EQ(names_of(library, "lu_table_template"),
              (std::vector<std::string>{"constraint_3_0_1", "tbl_2_5_6", "driver_waveform_template"}));
    auto cells = library.children("cell");
    ASSERT_EQ(cells.size(), 1u);
    EXPECT_EQ(cells.front()->children("pin").size(), 2u);
}

TEST(LibertyReader, JoinsContinuedValues) {
    Group library = read_file(case_path("header.lib"));
    auto waveforms = library.children("normalized_driver_waveform");
    ASSERT_EQ(waveforms.size(), 1u);
    const Attribute* values = waveforms.front()->find("values");
    ASSERT_NE(values, nullptr);
    ASSERT_EQ(values->values.size(), 4u);
    EXPECT_EQ(values->values.back(), "0.0000000000, 0.7500000000, 1.5000000000");
}

TEST(LibertyReader, HandlesCommentsAndQuotes) {
    Group library = parse("/* a */ library (x) { /* b\n c */ a : /* d */ 1.5 ;\n"
                          "b : \"say \\\"hi\\\"\";\n c(\"p, q\", \\\n  \"r\"); g () { } ; }\n",
                          "inline");
    EXPECT_EQ(library.find("a")->values.front(), "1.5");
    EXPECT_EQ(library.find("b")->values.front(), "say \"hi\"");
    EXPECT_EQ(library.find("c")->values, (std::vector<std::string>{"p, q", "r"}));
    ASSERT_EQ(library.children("g").size(), 1u);
    EXPECT_TRUE(library.children("g").front()->names.empty());
}

TEST(LibertyReader, HeaderStopsAtFirstCell) {
    Group header = read_header(case_path("header.lib"));
    EXPECT_TRUE(header.children("cell").empty());
    EXPECT_NE(header.find("slew_upper_threshold_pct_rise"), nullptr);
    EXPECT_EQ(header.children("operating_conditions").size(), 1u);

    // A file without cells reads whole
    Group only = read_header(case_path("header_only.lib"));
    EXPECT_NE(only.find("slew_upper_threshold_pct_rise"), nullptr);
}

TEST(LibertyReader, HeaderSkipsCellInComment) {
    ScratchFolder folder;
    std::string path = folder.file("commented.lib");
    std::ofstream(path) << "library (x) {\n/*\n cell (y) {\n*/\n a : 1;\n cell (z) {\n }\n}\n";
    Group header = read_header(path);
    EXPECT_NE(header.find("a"), nullptr);
    EXPECT_TRUE(header.children("cell").empty());
}

TEST(LibertyReader, FailsOnTruncatedFile) {
    expect_error([] { read_file(case_path("truncated.lib")); }, {"truncated.lib:", "not closed"});
    expect_error([] { read_header(case_path("truncated.lib")); }, {"truncated.lib:", "not closed"});
}

TEST(LibertyReader, FailsOnUnterminatedComment) {
    expect_error([] { read_file(case_path("unterminated_comment.lib")); },
                 {"unterminated_comment.lib:22:", "comment is not closed"});
}

TEST(LibertyReader, FailsOnUnterminatedString) {
    expect_error([] { read_file(case_path("unterminated_string.lib")); },
                 {"unterminated_string.lib:8:", "string is not closed"});
    expect_error([] { parse("library (x) { a : \"open", "inline"); }, {"inline:1:", "string is not closed"});
}

TEST(LibertyReader, FailsOnMissingSemicolon) {
    expect_error([] { read_file(case_path("missing_semicolon.lib")); },
                 {"missing_semicolon.lib:74:", "expected ';'", "slew_derate_from_library"});
    expect_error([] { parse("library (x) {\n a : 1\n}\n", "inline"); }, {"inline:2:", "expected ';'"});
    expect_error([] { parse("library (x) {\n a : 1", "inline"); }, {"inline:2:", "expected ';'"});
    expect_error([] { parse("library (x) {\n c (1, 2)\n}\n", "inline"); }, {"inline:2:", "expected ';'"});
}

TEST(LibertyReader, FailsOnGarbage) {
    expect_error([] { read_file(case_path("garbage.lib")); }, {"garbage.lib:3:", "after the library group"});
    expect_error([] { parse("library (x) { a b c ; }", "inline"); }, {"inline:1:", "expected ':' or '('"});
    expect_error([] { parse(std::string("library (x) { a : \x01\x02; }"), "inline"); }, {"inline:1:", "unexpected character"});
    expect_error([] { parse("library (x) { a : 1; \\ b : 2; }", "inline"); }, {"inline:1:", "backslash"});
    expect_error([] { parse("cell (x) { }", "inline"); }, {"inline:1:", "expected the library group"});
    expect_error([] { parse("library (x) { c (1,) ; }", "inline"); }, {"inline:1:", "argument"});
    expect_error([] { parse("library (x) { a : ; }", "inline"); }, {"inline:1:", "a has no value"});
    expect_error([] { parse("  \n", "empty"); }, {"empty:2:", "no library group"});
}

TEST(LibertyReader, FailsOnMissingFile) {
    expect_error([] { read_file(case_path("no_such.lib")); }, {"no_such.lib", "cannot open"});
    expect_error([] { read_header(case_path("no_such.lib")); }, {"no_such.lib", "cannot open"});
}

TEST(LibertyReader, ReadsNumberLists) {
    expect_near_all(number_list("0.5, 1e-3,2", "list"), {0.5, 0.001, 2});
    EXPECT_DOUBLE_EQ(number_value(" -1.25 ", "value"), -1.25);
    expect_error([] { number_list("0.5, , 2", "list"); }, {"list", "empty"});
    expect_error([] { number_list("0.5, x", "list"); }, {"list", "'x' is not a number"});
    expect_error([] { number_value("inf", "value"); }, {"value", "not a number"});
    expect_error([] { number_value("1e999", "value"); }, {"value", "not a number"});
}

TEST(LibertyReader, LeadingComment) {
    EXPECT_EQ(leading_comment("\n/* a */\n/* b */\nlibrary (x) { }"), "/* a */\n/* b */");
    EXPECT_EQ(leading_comment("library (x) { /* a */ }"), "");
}

// Tables

namespace {

// A library around one table, with a template over two indices
std::string table_library(const std::string& table) {
    return "library (x) {\n"
           "  lu_table_template (t_2_3) {\n"
           "    variable_1 : input_net_transition;\n"
           "    variable_2 : total_output_net_capacitance;\n"
           "    index_1 (\"1, 2\");\n"
           "    index_2 (\"1, 2, 3\");\n"
           "  }\n"
           "  lu_table_template (t_1) {\n"
           "    variable_1 : input_transition_time;\n"
           "  }\n"
           "  lu_table_template (t_3) {\n"
           "    variable_1 : input_net_transition;\n"
           "    variable_2 : total_output_net_capacitance;\n"
           "    variable_3 : time;\n"
           "  }\n"
           "  g () {\n" +
           table + "  }\n}\n";
}

}  // namespace

TEST(LibertyTables, GoodTableReads) {
    Group library = read_file(case_path("table.lib"));
    const Group* table = cell_of(library, "nokit__inv_1")->children("pin").back()->children("timing").front()->children("cell_rise").front();
    const Attribute* values = table->find("values");
    ASSERT_EQ(values->values.size(), 5u);
    EXPECT_EQ(values->lines, (std::vector<int>{95, 96, 97, 98, 99}));
    expect_near_all(number_list(values->values[2], "row 3"), {0.062, 0.076, 0.105, 0.174, 0.372, 0.618});
    std::cout << "table.lib: 5 rows of 6 values, rows on lines 95 to 99\n";
}

TEST(LibertyTables, RowOneValueShortOrLongFails) {
    expect_error([] { read_file(case_path("table_short_row.lib")); },
                 {"table_short_row.lib:97:", "cell_rise (tbl_2_5_6) of cell nokit__inv_1", "row 3 holds 5 values", "index_2 has 6 points"});
    expect_error([] { read_file(case_path("table_long_row.lib")); },
                 {"table_long_row.lib:97:", "cell_rise", "row 3 holds 7 values", "index_2 has 6 points"});
    std::cout << "rows of 5 and 7 values under a 6-point index_2 fail\n";
}

TEST(LibertyTables, RowCountOneShortOrLongFails) {
    expect_error([] { read_file(case_path("table_missing_row.lib")); },
                 {"table_missing_row.lib:98:", "cell_rise", "4 rows of values", "index_1 has 5 points"});
    expect_error([] { read_file(case_path("table_extra_row.lib")); },
                 {"table_extra_row.lib:100:", "cell_rise", "6 rows of values", "index_1 has 5 points"});
    std::cout << "4 and 6 rows under a 5-point index_1 fail\n";
}

TEST(LibertyTables, EmptyValueFails) {
    expect_error([] { read_file(case_path("table_empty_value.lib")); },
                 {"table_empty_value.lib:97:", "cell_rise", "row 3", "empty value at place 3"});
    expect_error([] { parse(table_library("cell_rise (t_1) { index_1 (\"1, 2\"); values (\"1, 2,\"); }\n"), "inline"); },
                 {"inline:17:", "row 1", "empty value at place 3"});
    expect_error([] { parse(table_library("cell_rise (t_1) { index_1 (\"1, 2\"); values (\"\"); }\n"), "inline"); },
                 {"inline:17:", "row 1", "empty value at place 1"});
    std::cout << "an empty value between, after or instead of numbers fails\n";
}

TEST(LibertyTables, ValueNotANumberFails) {
    expect_error([] { read_file(case_path("table_not_number.lib")); },
                 {"table_not_number.lib:97:", "cell_rise", "row 3", "'0.105x' is not a number"});
    expect_error([] { parse(table_library("cell_rise (t_1) { index_1 (\"1, 2\"); values (\"1 2\"); }\n"), "inline"); },
                 {"inline:17:", "'1 2' is not a number"});
    std::cout << "a garbled number and a row without commas fail\n";
}

TEST(LibertyTables, IndexFromTheTemplate) {
    EXPECT_NO_THROW(parse(table_library("cell_rise (t_2_3) { values (\"1, 2, 3\", \\\n \"4, 5, 6\"); }\n"), "inline"));
    expect_error([] { parse(table_library("cell_rise (t_2_3) { values (\"1, 2, 3\", \\\n \"4, 5\"); }\n"), "inline"); },
                 {"inline:18:", "t_2_3", "row 2 holds 2 values", "index_2 has 3 points"});

    // The table's own index overrides the template's
    EXPECT_NO_THROW(parse(table_library("cell_rise (t_2_3) { index_2 (\"1, 2\"); values (\"1, 2\", \"4, 5\"); }\n"), "inline"));
    expect_error([] { parse(table_library("cell_rise (t_2_3) { index_1 (\"1, 2, 3\"); values (\"1, 2, 3\", \"4, 5, 6\"); }\n"), "inline"); },
                 {"inline:17:", "2 rows of values", "index_1 has 3 points"});
    std::cout << "the template's index counts where the table gives none\n";
}

TEST(LibertyTables, OneIndexScalarAndThreeIndices) {
    EXPECT_NO_THROW(parse(table_library("cell_rise (t_1) { index_1 (\"1, 2\"); values (\"1, 2\"); }\n"), "inline"));
    expect_error([] { parse(table_library("cell_rise (t_1) { index_1 (\"1, 2\"); values (\"1\", \"2\"); }\n"), "inline"); },
                 {"inline:17:", "2 rows of values, one is expected"});
    EXPECT_NO_THROW(parse(table_library("p (scalar) { values (\"0.5\"); }\n"), "inline"));
    expect_error([] { parse(table_library("p (scalar) { values (\"0.5, 1\"); }\n"), "inline"); },
                 {"inline:17:", "p (scalar)", "holds 2 values, a scalar table holds one"});

    // Three indices: a row per point of the first two, each over the third
    std::string vector = "cell_rise (t_3) { index_1 (\"1\"); index_2 (\"1, 2\"); index_3 (\"1, 2, 3\");\n";
    EXPECT_NO_THROW(parse(table_library(vector + " values (\"1, 2, 3\", \"4, 5, 6\"); }\n"), "inline"));
    expect_error([&] { parse(table_library(vector + " values (\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\"); }\n"), "inline"); },
                 {"inline:18:", "3 rows of values, its 3 indices call for 2"});
    std::cout << "one index, no index and three indices each take their own shape\n";
}

TEST(LibertyTables, GarbledOrMissingIndexFails) {
    expect_error([] { parse(table_library("cell_rise (t_1) { index_1 (\"1,, 2\"); values (\"1, 2\"); }\n"), "inline"); },
                 {"inline:17:", "cell_rise (t_1) index_1", "empty value at place 2"});
    expect_error([] { parse(table_library("cell_rise (t_1) { index_1 (\"1, 2x\"); values (\"1, 2\"); }\n"), "inline"); },
                 {"inline:17:", "index_1", "'2x' is not a number"});
    expect_error([] { parse(table_library("cell_rise (t_1) { values (\"1, 2\"); }\n"), "inline"); },
                 {"inline:17:", "has no index_1"});
    expect_error([] { parse(table_library("cell_rise (t_1) { index_1 (\"1\"); index_2 (\"1\"); values (\"1\"); }\n"), "inline"); },
                 {"inline:17:", "has index_2, but its template has 1 variables"});
    expect_error([] { parse(table_library("cell_rise (t_9) { index_1 (\"1\"); values (\"1\"); }\n"), "inline"); },
                 {"inline:17:", "names template t_9, which the library lacks"});
    std::cout << "a garbled index, a missing index, an index too many and an unknown template fail\n";
}

TEST(LibertyTables, HeaderReadChecksItsTables) {
    ScratchFolder folder;
    std::string path = folder.file("header_short_waveform.lib");
    write_file(path, replace_once(read_text(case_path("header.lib")), "0.0000000000, 0.0625000000, 0.1250000000", "0.0000000000, 0.0625000000"));
    expect_error([&] { read_header(path); }, {"header_short_waveform.lib:55:", "normalized_driver_waveform", "row 2 holds 2 values"});
    expect_error([&] { read_file(path); }, {"header_short_waveform.lib:55:", "row 2 holds 2 values"});
    std::cout << "a short driver waveform row fails in the header read and the whole read\n";
}

TEST(LibertyTables, KitLibraryPassesAndAPlantedShortRowFails) {
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(pdk_root && *pdk_root) << "PDK_ROOT is not set, so the sky130A kit cannot be found";
    std::string path = std::string(pdk_root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    std::string text = read_text(path);
    Group library = parse(text, path);
    auto arcs = jetrim::kit_index(library, "sky130_fd_sc_hd__clkinv_2");
    ASSERT_EQ(arcs.count("A Y"), 1u);
    EXPECT_EQ(arcs.at("A Y").index_1.size(), 7u);
    std::cout << "the kit's tt_025C_1v80 library reads, clkinv_2 has a 7x" << arcs.at("A Y").index_2.size() << " index\n";

    // Drop the second value of the second row of the first delay table
    std::size_t table = text.find("cell_rise (");
    ASSERT_NE(table, std::string::npos);
    std::size_t row = text.find("\"", text.find("\\\n", text.find("values(", table)));
    std::size_t second = text.find(", ", row) + 2;
    std::size_t end = text.find(", ", second) + 2;
    std::string planted = text.substr(0, second) + text.substr(end);
    int line = 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(row), '\n'));
    expect_error([&] { parse(planted, "planted.lib"); },
                 {fmt::format("planted.lib:{}:", line), "cell_rise", "row 2 holds 6 values", "index_2 has 7 points"});
    std::cout << "a row one value short on line " << line << " of a copy fails\n";
}

// Header style

TEST(LibertyStyle, ReadsThresholdsAndUnits) {
    HeaderStyle style = test_style();
    EXPECT_EQ(style.delay_model, "table_lookup");
    EXPECT_EQ(style.time_unit, "1ns");
    EXPECT_EQ(style.voltage_unit, "1V");
    EXPECT_EQ(style.current_unit, "1mA");
    EXPECT_EQ(style.leakage_power_unit, "1nW");
    EXPECT_EQ(style.pulling_resistance_unit, "1kohm");
    EXPECT_DOUBLE_EQ(style.capacitive_load_value, 1.0);
    EXPECT_EQ(style.capacitive_load_unit, "pf");

    // Each threshold in the file differs, so a swap shows
    EXPECT_DOUBLE_EQ(style.input_threshold_pct_rise, 52);
    EXPECT_DOUBLE_EQ(style.input_threshold_pct_fall, 48);
    EXPECT_DOUBLE_EQ(style.output_threshold_pct_rise, 53);
    EXPECT_DOUBLE_EQ(style.output_threshold_pct_fall, 47);
    EXPECT_DOUBLE_EQ(style.slew_lower_threshold_pct_rise, 12);
    EXPECT_DOUBLE_EQ(style.slew_lower_threshold_pct_fall, 10);
    EXPECT_DOUBLE_EQ(style.slew_upper_threshold_pct_rise, 88);
    EXPECT_DOUBLE_EQ(style.slew_upper_threshold_pct_fall, 90);
    EXPECT_DOUBLE_EQ(style.slew_derate_from_library, 1.0);
    EXPECT_DOUBLE_EQ(style.default_max_transition, 1.25);

    EXPECT_EQ(style.delay_template_prefix, "tbl_2_");
    EXPECT_EQ(style.delay_variable_1, "input_net_transition");
    EXPECT_EQ(style.delay_variable_2, "total_output_net_capacitance");
    EXPECT_EQ(style.driver_waveform_name, "ramp");
    expect_near_all(style.driver_waveform_slews, {0.02, 0.1, 0.4, 1.2});
    EXPECT_EQ(style.voltage_names, (std::vector<std::string>{"VSS", "VGND", "VNB", "VPB", "VPWR", "VPWRIN"}));
}

TEST(LibertyStyle, ReadsFromHeaderOnly) {
    HeaderStyle style = read_style(read_header(case_path("header.lib")));
    EXPECT_EQ(style.delay_template_prefix, "tbl_2_");
}

TEST(LibertyStyle, FailsOnMissingThreshold) {
    Group library = read_file(case_path("header_missing_threshold.lib"));
    expect_error([&] { read_style(library); }, {"nokit_tt_030C_1v70", "lacks slew_upper_threshold_pct_fall"});
}

TEST(LibertyStyle, FailsOnMissingUnit) {
    Group library = read_file(case_path("header_missing_unit.lib"));
    expect_error([&] { read_style(library); }, {"nokit_tt_030C_1v70", "lacks current_unit"});
}

TEST(LibertyStyle, FailsOnEachMissingItem) {
    std::string text = read_text(case_path("header.lib"));
    for (const char* name : {"input_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                             "time_unit", "capacitive_load_unit", "slew_derate_from_library", "default_max_transition",
                             "delay_model"}) {
        SCOPED_TRACE(name);
        std::string holding = std::string(name) + (std::string(name) == "capacitive_load_unit" ? "(" : " :");
        Group library = parse(remove_line(text, holding), "cut");
        expect_error([&] { read_style(library); }, {"nokit_tt_030C_1v70", name});
    }

    // Drop the delay template's second axis
    Group no_template = parse(remove_line(text, "variable_2 : \"total_output_net_capacitance\""), "cut");
    expect_error([&] { read_style(no_template); }, {"delay template"});

    Group no_waveform = parse(remove_line(text, "driver_waveform_name"), "cut");
    expect_error([&] { read_style(no_waveform); }, {"normalized_driver_waveform"});

    Group no_rail = parse(remove_line(text, "voltage_map(\"VNB\""), "cut");
    expect_error([&] { read_style(no_rail); }, {"voltage_map lacks VNB"});
}

TEST(LibertyStyle, FailsOnBadValues) {
    std::string text = read_text(case_path("header.lib"));

    // Upper threshold at the lower one is just past the limit
    Group flat = parse(replace_once(text, "slew_upper_threshold_pct_rise :  88.00000000", "slew_upper_threshold_pct_rise : 12"), "cut");
    expect_error([&] { read_style(flat); }, {"slew_upper_threshold_pct_rise is not above"});
    Group close = parse(replace_once(text, "slew_upper_threshold_pct_rise :  88.00000000", "slew_upper_threshold_pct_rise : 12.001"), "cut");
    EXPECT_NO_THROW(read_style(close));

    Group word = parse(replace_once(text, "input_threshold_pct_rise : 52.000000000", "input_threshold_pct_rise : half"), "cut");
    expect_error([&] { read_style(word); }, {"input_threshold_pct_rise", "'half' is not a number"});

    Group zero = parse(replace_once(text, "slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 0"), "cut");
    expect_error([&] { read_style(zero); }, {"slew_derate_from_library is not positive"});

    Group misnamed = parse(replace_once(text, "tbl_2_5_6", "tbl_2_6_5"), "cut");
    expect_error([&] { read_style(misnamed); }, {"tbl_2_6_5", "size 5_6"});
}

// Writer

TEST(LibertyWriter, TemplateNames) {
    HeaderStyle style = test_style();
    EXPECT_EQ(template_name(style, 9, 11), "tbl_2_9_11");
    EXPECT_EQ(template_name(style, 11, 9), "tbl_2_11_9");
}

TEST(LibertyWriter, FormatsNumbers) {
    EXPECT_EQ(format_number(0.123456789012), "0.123456789");
    EXPECT_EQ(format_number(1.0), "1");
    EXPECT_EQ(format_number(-0.0), "0");
    EXPECT_EQ(format_number(1234567890123.0), "1.23456789e+12");
    expect_error([] { format_number(std::numeric_limits<double>::infinity()); }, {"not finite"});
    expect_error([] { format_number(std::nan("")); }, {"not finite"});
}

TEST(LibertyWriter, ProcessValues) {
    EXPECT_DOUBLE_EQ(process_value("tt"), 1.0);
    EXPECT_DOUBLE_EQ(process_value("ss"), 1.0);
    EXPECT_DOUBLE_EQ(process_value("ff"), 1.0);
    expect_error([] { process_value("sf"); }, {"'sf'", "not tt, ss or ff"});
}

TEST(LibertyWriter, OutputReparsesWithOwnIndices) {
    HeaderStyle style = test_style();
    std::vector<Cell> cells = {make_cell("nokit__inv_4", 9, 11, 1.38), make_cell("nokit__inv_1", 7, 7, 0.15)};
    Group library = parse(write_library("nokit_tt", style, make_point(), cells), "written");

    // Cells come sorted and templates are named by size
    EXPECT_EQ(names_of(library, "cell"), (std::vector<std::string>{"nokit__inv_1", "nokit__inv_4"}));
    EXPECT_EQ(names_of(library, "lu_table_template"),
              (std::vector<std::string>{"tbl_2_7_7", "tbl_2_9_11", "driver_waveform_template"}));
    for (const Group* group : library.children("lu_table_template"))
        if (group->names.front() == "tbl_2_9_11") {
            EXPECT_EQ(group->find("index_1")->values.front(), "1, 2, 3, 4, 5, 6, 7, 8, 9");
            EXPECT_EQ(group->find("variable_2")->values.front(), "total_output_net_capacitance");
        }

    // Each table holds its own indices
    for (const Cell& cell : cells) {
        SCOPED_TRACE(cell.name);
        const Group* group = cell_of(library, cell.name);
        ASSERT_NE(group, nullptr);
        EXPECT_DOUBLE_EQ(number_value(group->find("area")->values.front(), "area"), 3.75);
        EXPECT_EQ(group->find("driver_waveform_rise")->values.front(), "ramp_rise");
        EXPECT_EQ(names_of(*group, "pg_pin"), (std::vector<std::string>{"VGND", "VNB", "VPB", "VPWR"}));
        auto pins = group->children("pin");
        ASSERT_EQ(pins.size(), 2u);
        EXPECT_DOUBLE_EQ(number_value(pins[0]->find("rise_capacitance")->values.front(), "cap"), 0.0022);
        auto timings = pins[1]->children("timing");
        ASSERT_EQ(timings.size(), 1u);
        EXPECT_EQ(timings.front()->find("timing_type")->values.front(), "combinational");
        EXPECT_EQ(timings.front()->find("when"), nullptr);
        const Arc& arc = cell.outputs.front().arcs.front();
        const std::pair<const char*, const Table*> tables[] = {{"cell_rise", &arc.cell_rise},
                                                               {"cell_fall", &arc.cell_fall},
                                                               {"rise_transition", &arc.rise_transition},
                                                               {"fall_transition", &arc.fall_transition}};
        for (const auto& [name, table] : tables) {
            auto found = timings.front()->children(name);
            ASSERT_EQ(found.size(), 1u) << name;
            EXPECT_EQ(found.front()->names.front(),
                      template_name(style, table->index_1.size(), table->index_2.size()));
            expect_near_all(numbers_of(*found.front(), "index_1"), table->index_1);
            expect_near_all(numbers_of(*found.front(), "index_2"), table->index_2);
            const Attribute* values = found.front()->find("values");
            ASSERT_EQ(values->values.size(), table->values.size());
            expect_near_all(number_list(values->values.back(), "row"), table->values.back());
        }
    }
}

TEST(LibertyWriter, WritesHeaderFromStyle) {
    HeaderStyle style = test_style();
    Group library = parse(write_library("nokit_tt", style, make_point(), {make_cell("nokit__inv_1", 7, 7, 0.15)}), "written");
    EXPECT_EQ(library.find("slew_lower_threshold_pct_rise")->values.front(), "12");
    EXPECT_EQ(library.find("slew_upper_threshold_pct_fall")->values.front(), "90");
    EXPECT_EQ(library.find("default_max_transition")->values.front(), "1.25");
    EXPECT_EQ(library.find("capacitive_load_unit")->values, (std::vector<std::string>{"1", "pf"}));
    EXPECT_EQ(library.find("default_operating_conditions")->values.front(), "nokit_tt_030C_1v70");
    EXPECT_EQ(library.find("nom_temperature")->values.front(), "30");
    auto conditions = library.children("operating_conditions");
    ASSERT_EQ(conditions.size(), 1u);
    EXPECT_EQ(conditions.front()->find("tree_type")->values.front(), "balanced_tree");
    EXPECT_EQ(conditions.front()->find("process")->values.front(), "1");

    // The rising ramp runs rail to rail in slew * derate / (88% - 12%), the
    // falling one in slew * derate / (90% - 10%)
    auto waveforms = library.children("normalized_driver_waveform");
    ASSERT_EQ(waveforms.size(), 2u);
    struct Edge {
        std::string name;
        double span;
    };
    for (const Edge& edge : {Edge{"ramp_rise", 0.76}, Edge{"ramp_fall", 0.8}}) {
        const Group* waveform = nullptr;
        for (const Group* candidate : waveforms)
            if (candidate->find("driver_waveform_name")->values.front() == edge.name)
                waveform = candidate;
        ASSERT_NE(waveform, nullptr) << edge.name;
        expect_near_all(numbers_of(*waveform, "index_1"), style.driver_waveform_slews);
        expect_near_all(numbers_of(*waveform, "index_2"), {0, 0.5, 1});
        const Attribute* values = waveform->find("values");
        ASSERT_EQ(values->values.size(), 4u);
        std::cout << edge.name << " at 1.2 ns: " << values->values.back() << "\n";
        expect_near_all(number_list(values->values.back(), "row"), {0, 0.6 / edge.span, 1.2 / edge.span});
    }

    // Each cell names the waveform of each edge
    const Group* cell = cell_of(library, "nokit__inv_1");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->find("driver_waveform_rise")->values.front(), "ramp_rise");
    EXPECT_EQ(cell->find("driver_waveform_fall")->values.front(), "ramp_fall");
}

TEST(LibertyWriter, HeaderGivesTheVersion) {
    std::string version_text = version();
    std::cout << "jetrim version " << version_text << "\n";
    ASSERT_FALSE(version_text.empty());
    std::string text = write_library("nokit_tt", test_style(), make_point(), {make_cell("nokit__inv_1", 7, 7, 0.15)});
    std::string comment = leading_comment(text);
    std::cout << comment;
    EXPECT_NE(comment.find(" * Library nokit_tt generated by jetrim\n * jetrim version: " + version_text + "\n"),
              std::string::npos);
}

TEST(LibertyWriter, WritesMeasuredWaveformPerEdge) {
    // Give the edges rows whose times all differ
    DriverWaveform measured;
    measured.name = "nokit_stage";
    measured.rise = {{20e-12, 300e-12}, {0, 0.5, 1}, {{0, 11e-12, 37e-12}, {0, 170e-12, 520e-12}}};
    measured.fall = {{20e-12, 300e-12}, {0, 0.5, 1}, {{0, 13e-12, 41e-12}, {0, 190e-12, 610e-12}}};
    HeaderStyle style = test_style();
    Group library = parse(write_library("nokit_tt", style, make_point(), {make_cell("nokit__inv_1", 7, 7, 0.15)}, &measured),
                          "written");

    // Find one table per edge in ns
    auto waveforms = library.children("normalized_driver_waveform");
    ASSERT_EQ(waveforms.size(), 2u);
    for (const auto& [name, last] : {std::pair<std::string, std::vector<double>>{"nokit_stage_rise", {0, 0.17, 0.52}},
                                     std::pair<std::string, std::vector<double>>{"nokit_stage_fall", {0, 0.19, 0.61}}}) {
        const Group* waveform = nullptr;
        for (const Group* candidate : waveforms)
            if (candidate->find("driver_waveform_name")->values.front() == name)
                waveform = candidate;
        ASSERT_NE(waveform, nullptr) << name;
        expect_near_all(numbers_of(*waveform, "index_1"), {0.02, 0.3});
        expect_near_all(numbers_of(*waveform, "index_2"), {0, 0.5, 1});
        const Attribute* values = waveform->find("values");
        ASSERT_EQ(values->values.size(), 2u);
        std::cout << name << " at 300 ps: " << values->values.back() << "\n";
        expect_near_all(number_list(values->values.back(), "row"), last);
    }
    const Group* cell = cell_of(library, "nokit__inv_1");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->find("driver_waveform_rise")->values.front(), "nokit_stage_rise");
    EXPECT_EQ(cell->find("driver_waveform_fall")->values.front(), "nokit_stage_fall");

    // Refuse edges of different sizes and a row that does not rise
    DriverWaveform uneven = measured;
    uneven.fall.slews.push_back(900e-12);
    uneven.fall.times.push_back({0, 500e-12, 1500e-12});
    expect_error([&] { write_library("nokit_tt", style, make_point(), {make_cell("nokit__inv_1", 7, 7, 0.15)}, &uneven); },
                 {"library nokit_tt", "edges differ in size"});
    DriverWaveform falling = measured;
    falling.rise.times[1][2] = 100e-12;
    expect_error([&] { write_library("nokit_tt", style, make_point(), {make_cell("nokit__inv_1", 7, 7, 0.15)}, &falling); },
                 {"library nokit_tt", "rising edge", "row 1 time 2 does not rise"});
}

TEST(LibertyWriter, EqualSlewThresholdsShareOneWaveform) {
    HeaderStyle style = test_style();
    style.slew_lower_threshold_pct_fall = style.slew_lower_threshold_pct_rise;
    style.slew_upper_threshold_pct_fall = style.slew_upper_threshold_pct_rise;
    Group library = parse(write_library("nokit_tt", style, make_point(), {make_cell("nokit__inv_1", 7, 7, 0.15)}), "written");
    auto waveforms = library.children("normalized_driver_waveform");
    ASSERT_EQ(waveforms.size(), 1u);
    EXPECT_EQ(waveforms.front()->find("driver_waveform_name")->values.front(), "ramp");
    const Group* cell = cell_of(library, "nokit__inv_1");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->find("driver_waveform_rise")->values.front(), "ramp");
    EXPECT_EQ(cell->find("driver_waveform_fall")->values.front(), "ramp");
}

TEST(LibertyWriter, VoltageMapFollowsPoint) {
    HeaderStyle style = test_style();
    OperatingPoint point = make_point();
    point.vpb = 1.9;
    Group library = parse(write_library("nokit_tt", style, point, {make_cell("nokit__inv_1", 7, 7, 0.15)}), "written");
    EXPECT_DOUBLE_EQ(voltage_of(library, "VPB"), 1.9);
    EXPECT_DOUBLE_EQ(voltage_of(library, "VPWR"), 1.7);
    EXPECT_DOUBLE_EQ(voltage_of(library, "VPWRIN"), 1.7);
    EXPECT_DOUBLE_EQ(voltage_of(library, "VGND"), 0);
    EXPECT_DOUBLE_EQ(voltage_of(library, "VNB"), 0);
    EXPECT_DOUBLE_EQ(voltage_of(library, "VSS"), 0);

    // A VPB below VDD shows too
    point.vpb = 1.5;
    library = parse(write_library("nokit_tt", style, point, {make_cell("nokit__inv_1", 7, 7, 0.15)}), "written");
    EXPECT_DOUBLE_EQ(voltage_of(library, "VPB"), 1.5);
    EXPECT_DOUBLE_EQ(voltage_of(library, "VPWR"), 1.7);
}

TEST(LibertyWriter, ExtrapolatedNoteOnlyWhenAsked) {
    HeaderStyle style = test_style();
    OperatingPoint point = make_point();
    point.comments = {"Characterized from nokit models", "second */ line"};
    const std::string note = "extrapolated outside the -40 to 125 C";

    std::string plain = write_library("nokit_tt", style, point, {make_cell("nokit__inv_1", 7, 7, 0.15)});
    EXPECT_EQ(plain.find(note), std::string::npos);
    EXPECT_NE(plain.find(" * Characterized from nokit models\n"), std::string::npos);
    EXPECT_NE(plain.find("generated by jetrim"), std::string::npos);
    EXPECT_NO_THROW(parse(plain, "plain"));

    point.extrapolated = true;
    std::string extrapolated = write_library("nokit_tt", style, point, {make_cell("nokit__inv_1", 7, 7, 0.15)});
    EXPECT_NE(extrapolated.find(note), std::string::npos);
    EXPECT_LT(extrapolated.find(note), extrapolated.find("library ("));
}

TEST(LibertyWriter, WritesWhenConditions) {
    HeaderStyle style = test_style();
    Group library = parse(write_library("nokit_tt", style, make_point(), {make_gate("nokit__and2_1")}), "written");
    auto timings = cell_of(library, "nokit__and2_1")->children("pin")[2]->children("timing");
    ASSERT_EQ(timings.size(), 2u);
    EXPECT_EQ(timings[0]->find("when")->values.front(), "B");
    EXPECT_EQ(timings[1]->find("when")->values.front(), "A");
    EXPECT_EQ(timings[1]->find("related_pin")->values.front(), "B");
}

TEST(LibertyWriter, FailsOnBadCells) {
    HeaderStyle style = test_style();
    OperatingPoint point = make_point();
    Cell good = make_cell("nokit__inv_1", 7, 7, 0.15);

    expect_error([&] { write_library("nokit_tt", style, point, {good, good}); }, {"nokit_tt", "nokit__inv_1 appears twice"});

    Cell stray = good;
    stray.outputs[0].arcs[0].related_pin = "C";
    expect_error([&] { write_library("nokit_tt", style, point, {stray}); }, {"arc from C", "not an input"});

    Cell sense = good;
    sense.outputs[0].arcs[0].timing_sense = "unate";
    expect_error([&] { write_library("nokit_tt", style, point, {sense}); }, {"timing_sense 'unate'"});

    Cell bent = good;
    std::swap(bent.outputs[0].arcs[0].cell_fall.index_2[2], bent.outputs[0].arcs[0].cell_fall.index_2[3]);
    expect_error([&] { write_library("nokit_tt", style, point, {bent}); }, {"nokit__inv_1", "cell_fall", "does not increase"});

    Cell ragged = good;
    ragged.outputs[0].arcs[0].rise_transition.values[1].pop_back();
    expect_error([&] { write_library("nokit_tt", style, point, {ragged}); }, {"rise_transition"});

    Cell broken = good;
    broken.outputs[0].arcs[0].fall_transition.values[1][1] = std::nan("");
    expect_error([&] { write_library("nokit_tt", style, point, {broken}); }, {"fall_transition", "not finite"});

    // Zero load limit fails and the least positive one passes
    Cell empty = good;
    empty.outputs[0].max_capacitance = 0;
    expect_error([&] { write_library("nokit_tt", style, point, {empty}); }, {"max_capacitance", "positive"});
    empty.outputs[0].max_capacitance = 1e-6;
    EXPECT_NO_THROW(write_library("nokit_tt", style, point, {empty}));

    Cell unknown = good;
    unknown.inputs[0].capacitance = std::nan("");
    expect_error([&] { write_library("nokit_tt", style, point, {unknown}); }, {"pin A", "capacitance"});

    Cell twice = good;
    twice.outputs[0].name = "A";
    expect_error([&] { write_library("nokit_tt", style, point, {twice}); }, {"pin A appears twice"});

    Cell blank = good;
    blank.name = "nokit inv";
    expect_error([&] { write_library("nokit_tt", style, point, {blank}); }, {"cell name 'nokit inv'"});
}

TEST(LibertyWriter, RefusesOutputWithoutArc) {
    HeaderStyle style = test_style();
    OperatingPoint point = make_point();
    Cell bare = make_cell("nokit__inv_6", 7, 7, 0.15);
    bare.outputs[0].arcs.clear();
    bare.outputs[0].max_capacitance = 0;
    std::cout << "writing an output pin with no arc and no load limit\n";
    expect_error([&] { write_library("nokit_tt", style, point, {bare}); }, {"nokit__inv_6", "pin Y", "no timing arc"});
}

TEST(LibertyWriter, RefusesOutputWithoutArcWhateverItsLoadLimit) {
    HeaderStyle style = test_style();
    OperatingPoint point = make_point();
    Cell bare = make_cell("nokit__inv_6", 7, 7, 0.15);
    bare.outputs[0].arcs.clear();
    std::cout << "writing an output pin with no arc and a load limit of " << bare.outputs[0].max_capacitance << " pF\n";
    expect_error([&] { write_library("nokit_tt", style, point, {bare}); }, {"nokit__inv_6", "pin Y", "no timing arc"});
}

TEST(LibertyWriter, FailsOnBadStyleOrPoint) {
    HeaderStyle style = test_style();
    OperatingPoint point = make_point();
    Cell cell = make_cell("nokit__inv_1", 7, 7, 0.15);

    HeaderStyle picoseconds = style;
    picoseconds.time_unit = "1ps";
    expect_error([&] { write_library("nokit_tt", picoseconds, point, {cell}); }, {"time_unit is 1ps"});

    HeaderStyle femtofarads = style;
    femtofarads.capacitive_load_unit = "ff";
    expect_error([&] { write_library("nokit_tt", femtofarads, point, {cell}); }, {"capacitive_load_unit"});

    OperatingPoint dead = point;
    dead.voltage = 0;
    expect_error([&] { write_library("nokit_tt", style, dead, {cell}); }, {"voltage 0 is not positive"});

    OperatingPoint unnamed = point;
    unnamed.name.clear();
    expect_error([&] { write_library("nokit_tt", style, unnamed, {cell}); }, {"operating point name"});

    expect_error([&] { write_library("", style, point, {cell}); }, {"library name"});
}

TEST(LibertyWriter, SerializeRoundTrips) {
    Group library = read_file(case_path("header.lib"));
    std::string once = serialize(library);
    std::string twice = serialize(parse(once, "once"));
    EXPECT_EQ(once, twice);
    EXPECT_NE(once.find("    capacitive_load_unit(1.0000000000, \"pf\");\n"), std::string::npos);
    EXPECT_NE(once.find("values(\"0.0000000000, 0.0125000000, 0.0250000000\", \\\n"), std::string::npos);
}

TEST(LibertyWriter, WriteFileCreatesFolders) {
    ScratchFolder folder;
    std::string path = folder.file("a/b/out.lib");
    write_file(path, "library (x) { }\n");
    EXPECT_EQ(read_text(path), "library (x) { }\n");
    write_file(path, "library (y) { }\n");
    EXPECT_EQ(read_text(path), "library (y) { }\n");
    for (const auto& entry : std::filesystem::directory_iterator(folder.file("a/b")))
        EXPECT_EQ(entry.path().filename(), "out.lib");

    // A file in place of the folder fails
    write_file(folder.file("plain"), "x");
    expect_error([&] { write_file(folder.file("plain/out.lib"), "x"); }, {"plain/out.lib"});
}

TEST(LibertyWriter, OpenStaReadsWithoutWarning) {
    ScratchFolder folder;
    HeaderStyle style = test_style();
    OperatingPoint point = make_point();
    point.vpb = 1.9;
    point.extrapolated = true;
    std::vector<Cell> cells = {make_cell("nokit__inv_4", 9, 11, 1.38), make_cell("nokit__inv_1", 7, 7, 0.15),
                               make_gate("nokit__and2_1")};
    std::string path = folder.file("nokit_tt.lib");
    write_file(path, write_library("nokit_tt", style, point, cells));
    expect_sta_reads(folder, path, "nokit_tt", 3);
}

// Merge

namespace {

struct MergeFiles {
    ScratchFolder folder;
    std::string small;
    std::string large;

    MergeFiles() {
        HeaderStyle style = test_style();
        small = folder.file("inv_1.lib");
        large = folder.file("inv_4.lib");
        write_file(small, write_library("nokit_tt", style, make_point(), {make_cell("nokit__inv_1", 7, 7, 0.15)}));
        write_file(large, write_library("nokit_tt", style, make_point(), {make_cell("nokit__inv_4", 9, 11, 1.38)}));
    }

    std::string edited(const std::string& name, const std::string& from, const std::string& to, const std::string& source) {
        std::string path = folder.file(name);
        write_file(path, replace_once(read_text(source), from, to));
        return path;
    }
};

}  // namespace

TEST(LibertyMerge, JoinsTemplatesAndSortsCells) {
    MergeFiles files;
    std::string merged = merge_libraries({files.large, files.small});
    Group library = parse(merged, "merged");
    EXPECT_EQ(names_of(library, "cell"), (std::vector<std::string>{"nokit__inv_1", "nokit__inv_4"}));
    EXPECT_EQ(names_of(library, "lu_table_template"),
              (std::vector<std::string>{"tbl_2_7_7", "tbl_2_9_11", "driver_waveform_template"}));
    EXPECT_EQ(library.children("normalized_driver_waveform").size(), 2u);

    // The comment names the files without their folders, and the version that merged them
    EXPECT_NE(merged.find(fmt::format(" * Merged by jetrim version {} from inv_4.lib, inv_1.lib\n */\n", version())),
              std::string::npos);
    EXPECT_NE(merged.find("generated by jetrim"), std::string::npos);
    EXPECT_EQ(merged.find(files.small), std::string::npos);

    // Either order gives the same library
    std::string other = merge_libraries({files.small, files.large});
    EXPECT_EQ(merged.substr(merged.find("library (")), other.substr(other.find("library (")));

    std::string path = files.folder.file("merged.lib");
    write_file(path, merged);
    expect_sta_reads(files.folder, path, "nokit_tt", 2);
}

TEST(LibertyMerge, KeepsSharedLinesOnTopAndEachCellsCommand) {
    ScratchFolder folder;
    HeaderStyle style = test_style();
    OperatingPoint first = make_point();
    first.extrapolated = true;
    first.comments = {"command: jetrim lib --cells inv_1", "models: .lib tt", "netlist: nokit__inv_1.spice"};
    OperatingPoint second = first;
    second.comments = {"command: jetrim lib --cells inv_4", "models: .lib tt", "netlist: nokit__inv_4.spice"};
    std::string one = folder.file("inv_1.lib");
    std::string four = folder.file("inv_4.lib");
    write_file(one, write_library("nokit_tt", style, first, {make_cell("nokit__inv_1", 7, 7, 0.15)}));
    write_file(four, write_library("nokit_tt", style, second, {make_cell("nokit__inv_4", 9, 11, 1.38)}));

    // The shared lines stay on top, and each file's own lines stand under its cell, in the order given
    std::string merged = merge_libraries({four, one});
    std::string comment = leading_comment(merged);
    std::cout << comment;
    std::string version_text = version();
    EXPECT_EQ(comment, "/*\n"
                       " * Library nokit_tt generated by jetrim\n"
                       " * jetrim version: " + version_text + "\n"
                       " * Operating point nokit_tt_030C_1v70: process tt (1), 1.7 V, 30 C, VPB 1.7 V\n"
                       " * models: .lib tt\n"
                       " * The temperature is extrapolated outside the -40 to 125 C range of the models.\n"
                       " * Merged by jetrim version " + version_text + " from inv_4.lib, inv_1.lib\n"
                       " * nokit__inv_4:\n"
                       " *   command: jetrim lib --cells inv_4\n"
                       " *   netlist: nokit__inv_4.spice\n"
                       " * nokit__inv_1:\n"
                       " *   command: jetrim lib --cells inv_1\n"
                       " *   netlist: nokit__inv_1.spice\n"
                       " */");
    EXPECT_EQ(parse(merged, "merged").children("cell").size(), 2u);

    // A single file keeps its own command on top
    std::string single = merge_libraries({one});
    EXPECT_NE(leading_comment(single).find(" * command: jetrim lib --cells inv_1\n"), std::string::npos);
}

TEST(LibertyMerge, KeepsEachCellsVersionWhenTheyDiffer) {
    ScratchFolder folder;
    std::string one = folder.file("inv_1.lib");
    std::string four = folder.file("inv_4.lib");
    write_file(one, write_library("nokit_tt", test_style(), make_point(), {make_cell("nokit__inv_1", 7, 7, 0.15)}));
    std::string text = write_library("nokit_tt", test_style(), make_point(), {make_cell("nokit__inv_4", 9, 11, 1.38)});
    std::string line = fmt::format(" * jetrim version: {}\n", version());
    ASSERT_NE(text.find(line), std::string::npos);
    write_file(four, text.replace(text.find(line), line.size(), " * jetrim version: 0000000-modified\n"));

    // Each version stands under its cell, and the merging version on top
    std::string comment = leading_comment(merge_libraries({one, four}));
    std::cout << comment;
    EXPECT_NE(comment.find(" * nokit__inv_1:\n *   jetrim version: " + std::string(version()) + "\n"), std::string::npos);
    EXPECT_NE(comment.find(" * nokit__inv_4:\n *   jetrim version: 0000000-modified\n"), std::string::npos);
    EXPECT_NE(comment.find(" * Merged by jetrim version " + std::string(version())), std::string::npos);
}

TEST(LibertyMerge, SingleFileKeepsItsBody) {
    MergeFiles files;
    std::string original = read_text(files.small);
    std::string merged = merge_libraries({files.small});
    EXPECT_EQ(merged.substr(merged.find("library (")), original.substr(original.find("library (")));
}

TEST(LibertyMerge, FailsOnDifferentTemplates) {
    MergeFiles files;
    std::string other = files.edited("inv_1b.lib", "index_2(\"1, 2, 3, 4, 5, 6, 7\")", "index_2(\"1, 2, 3, 4, 5, 6, 8\")", files.small);
    std::string renamed = files.edited("inv_1c.lib", "nokit__inv_1", "nokit__inv_2", other);
    expect_error([&] { merge_libraries({files.small, renamed}); }, {"template tbl_2_7_7 differs", "inv_1.lib", "inv_1c.lib"});
    expect_error([&] { merge_libraries({renamed, files.small}); }, {"template tbl_2_7_7 differs", "inv_1.lib", "inv_1c.lib"});
}

TEST(LibertyMerge, FailsOnDifferentOperatingConditions) {
    MergeFiles files;
    std::string warm = files.edited("inv_4_warm.lib", "        temperature : 30;", "        temperature : 31;", files.large);
    expect_error([&] { merge_libraries({files.small, warm}); },
                 {"inv_1.lib", "inv_4_warm.lib", "operating_conditions (nokit_tt_030C_1v70)", "temperature is 30 against 31"});
    expect_error([&] { merge_libraries({warm, files.small}); }, {"temperature is 31 against 30"});

    // A point at another voltage differs first at nom_voltage
    OperatingPoint point = make_point();
    point.voltage = 1.6;
    std::string low = files.folder.file("inv_4_low.lib");
    write_file(low, write_library("nokit_tt", test_style(), point, {make_cell("nokit__inv_4", 9, 11, 1.38)}));
    expect_error([&] { merge_libraries({files.small, low}); }, {"nom_voltage is 1.7 against 1.6"});

    // A missing header attribute fails in both orders
    std::string cut = files.folder.file("inv_4_cut.lib");
    write_file(cut, remove_line(read_text(files.large), "slew_derate_from_library"));
    expect_error([&] { merge_libraries({files.small, cut}); }, {"inv_4_cut.lib", "differ"});
    expect_error([&] { merge_libraries({cut, files.small}); }, {"inv_4_cut.lib", "differ"});
}

TEST(LibertyMerge, FailsOnRepeatedCell) {
    MergeFiles files;
    std::string copy = files.folder.file("copy.lib");
    write_file(copy, read_text(files.small));
    expect_error([&] { merge_libraries({files.small, files.large, copy}); }, {"cell nokit__inv_1 appears in", "inv_1.lib", "copy.lib"});
}

TEST(LibertyMerge, FailsOnMissingOrGarbledFile) {
    MergeFiles files;
    std::string missing = files.folder.file("absent.lib");
    expect_error([&] { merge_libraries({files.small, missing}); }, {"absent.lib", "cannot open"});
    expect_error([&] { merge_libraries({files.small, case_path("truncated.lib")}); }, {"truncated.lib:", "not closed"});
    expect_error([&] { merge_libraries({}); }, {"no Liberty files"});
}

TEST(LibertyMerge, GoodTableMerges) {
    ScratchFolder folder;
    std::string merged = merge_libraries({case_path("table.lib")});
    Group library = parse(merged, "merged");
    EXPECT_EQ(library.children("cell").size(), 1u);
    std::string path = folder.file("table_merged.lib");
    write_file(path, merged);
    expect_sta_reads(folder, path, "nokit_tt_030C_1v70", 1);
}

TEST(LibertyMerge, FailsOnGarbledTableRows) {
    // Each garbled file fails alone and after a good file
    MergeFiles files;
    struct Case {
        std::string file;
        std::string found;
    };
    for (const Case& item : {Case{"table_short_row.lib:97:", "row 3 holds 5 values"}, Case{"table_long_row.lib:97:", "row 3 holds 7 values"},
                             Case{"table_empty_value.lib:97:", "empty value at place 3"},
                             Case{"table_not_number.lib:97:", "'0.105x' is not a number"},
                             Case{"table_missing_row.lib:98:", "4 rows of values"}, Case{"table_extra_row.lib:100:", "6 rows of values"}}) {
        std::string path = case_path(item.file.substr(0, item.file.find(':')));
        expect_error([&] { merge_libraries({path}); }, {item.file, item.found});
        expect_error([&] { merge_libraries({files.small, path}); }, {item.file, item.found});
        std::cout << item.file << " fails: " << item.found << "\n";
    }
}
