// Paths bench chain
#pragma once

#include "characterize/thresholds.hpp"
#include "liberty/reader.hpp"
#include "ring/sta.hpp"
#include "spice/runner.hpp"

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// One stage of the chain: a library cell, the arc it is timed through and
// the inputs held at the supply.
struct ChainStage {
    std::string cell;  // full name
    std::string input;
    std::string output;
    bool inverting = false;
    std::vector<std::string> held_high;
};

// The clkinv_2 stage that drives the chain. Both tools time from its output.
ChainStage driver_stage();

// The timed chain behind the driver: clkbuf_4, clkinv_2, clkinv_8, nand2_4
// (B held high), inv_6 and clkdlybuf4s25_1.
std::vector<ChainStage> chain_stages();

// The library cells of the chain and its driver, each once, in chain order.
std::vector<std::string> chain_cells();

// Fail unless the library holds every stage's cell with its input and output
// pins, and the fixed load (in the library's unit) lies inside the load index
// of every table of the last stage.
void check_library(const liberty::Group& library, const std::vector<ChainStage>& stages, double load,
                   const std::string& path);

// The edge at the driver output (the chain's input) that a figure belongs to.
enum class Edge { rise, fall };
const char* edge_word(Edge edge);

// Whether each node n0 (driver output) to nN rises on an edge at n0.
std::vector<bool> node_rising(const std::vector<ChainStage>& stages, Edge edge);

// The short name of a library cell (clkinv_2).
std::string short_cell_name(const std::string& cell);

// Verilog of the timed chain (no driver) from port in to port out, with
// instances stage1 to stageN on nets n1 to nN-1.
std::string chain_verilog(const std::vector<ChainStage>& stages, const std::string& module);

// The deck values that measure each stage, the path and the driver output's
// slew on both edges, and that check every node for settling: measures,
// node_ends, settle_checks, end_values and measured_values.
std::map<std::string, std::string> chain_measure_values(const std::vector<ChainStage>& stages,
                                                        const Thresholds& thresholds, double vdd);

// The keys of the results line that chain_measure_values asks for.
std::vector<std::string> chain_result_keys(std::size_t stages);

// The timing of one edge, in seconds: the path, each stage and, for ngspice,
// the driver output's slew divided by the library's derate.
struct EdgeTiming {
    double path = 0;
    std::vector<double> stages;
    double slew = 0;
};

// Read one edge from the ngspice results line. Fails on a node that did not
// settle within 1% of its rail and on a delay or slew that is not positive.
EdgeTiming ngspice_timing(const ResultLine& line, const std::vector<ChainStage>& stages, Edge edge,
                          const Thresholds& thresholds, double vdd, const std::string& deck);

// Read one edge from the OpenSTA figures (in the library's time unit).
EdgeTiming sta_timing(const StaValues& values, std::size_t stages, Edge edge, double time_unit, const std::string& log);

// Fail unless OpenSTA printed exactly the path and every stage of both edges.
void check_sta_names(const StaValues& values, std::size_t stages, const std::string& log);

// Hand check: the stage delays must add up to the path delay within 0.1%.
// Returns the difference as a share of the path delay.
constexpr double stage_sum_tolerance = 0.001;
double check_stage_sum(const EdgeTiming& timing, Edge edge, const std::string& where);

// Signed error of OpenSTA against ngspice, in percent.
double error_pct(double sta, double ngspice);

// The error of the whole path on each edge and the worse of the two.
struct PathFigures {
    double rise_error_pct = 0;
    double fall_error_pct = 0;
    double worst_error_pct = 0;
    Edge worst_edge = Edge::rise;
};
PathFigures path_figures(const EdgeTiming& ngspice_rise, const EdgeTiming& ngspice_fall, const EdgeTiming& sta_rise,
                         const EdgeTiming& sta_fall);

// The bound on the worse edge's error, in percent.
constexpr double path_error_bound_pct = 10;

// The figure lines for signoff, "name = number", in a fixed order.
std::vector<std::string> figure_lines(const std::vector<ChainStage>& stages, const EdgeTiming& ngspice_rise,
                                      const EdgeTiming& ngspice_fall, const EdgeTiming& sta_rise,
                                      const EdgeTiming& sta_fall);

}  // namespace jetrim
