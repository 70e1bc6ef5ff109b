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

// One stage of a path: a library cell, the arc it is timed through and
// the inputs held at the supply.
struct ChainStage {
    std::string cell;  // full name
    std::string input;
    std::string output;
    bool inverting = false;
    std::vector<std::string> held_high;
};

// A cell that hangs on a node of a path and is not timed. Its input sits on
// the output of stage `node` (1 to N) and its output drives a fixed load.
struct SideLoad {
    std::size_t node = 0;
    ChainStage stage;
    double load = 0;  // F
};

// A path behind the driver stage: the timed stages, the fixed load on the
// last output and the side loads. Both tools time it from the driver
// stage's output, node n0, to the last output, node nN.
struct TimedPath {
    std::string name;
    std::vector<ChainStage> stages;
    double load = 0;  // F
    std::vector<SideLoad> sides;
};

// The clkinv_2 stage that drives each path. Both tools time from its output.
ChainStage driver_stage();

// The six-cell chain behind the driver: clkbuf_4, clkinv_2, clkinv_8,
// nand2_4 (B held high), inv_6 and clkdlybuf4s25_1.
std::vector<ChainStage> chain_stages();

// The load on the chain's last output. It lies inside every table's load
// range (0.5 fF to at least 0.15 pF for all six cells).
constexpr double chain_load = 20e-15;

// The light load of the fanout and small-into-large paths, about one
// clkinv_2 input, on every output that no cell of the path receives.
constexpr double light_load = 5e-15;

// The paths of the bench in their order:
//   chain        the six-cell chain into chain_load
//   fanout       clkbuf_4 into four clkinv_2, one timed and three side
//                loads, each clkinv_2 into light_load
//   small_large  clkinv_2 into a clkinv_8 that drives light_load
std::vector<TimedPath> timed_paths();

// The library cells of the paths, their side loads and the driver, each
// once, in the order they first appear.
std::vector<std::string> bench_cells(const std::vector<TimedPath>& paths);

// A pin of a library cell.
struct CellPin {
    std::string cell;
    std::string pin;
};

// A net of a path: the output pin that drives it, the input pins on it and
// its fixed load in farads. Nets n0 to nN run along the path, and net sJ is
// the output of side load J.
struct PathNet {
    std::string name;
    CellPin driver;
    std::vector<CellPin> receivers;
    double load = 0;
};

// The nets of a path. Fails on a path with no stage, a side load on no
// stage's output or a fixed load that is not positive.
std::vector<PathNet> path_nets(const TimedPath& path);

// Fail unless the library holds every cell of the paths with its pins, and
// each net's load (its receivers' pin capacitances and its fixed load)
// lies inside the load index of every table of the pin that drives it and
// at or below that pin's max_capacitance. load_unit is the library's
// capacitance unit in farads.
void check_library(const liberty::Group& library, const std::vector<TimedPath>& paths, double load_unit,
                   const std::string& source);

// The edge at the driver output (a path's input) that a figure belongs to.
enum class Edge { rise, fall };
const char* edge_word(Edge edge);

// Whether each node n0 (driver output) to nN rises on an edge at n0.
std::vector<bool> node_rising(const std::vector<ChainStage>& stages, Edge edge);

// The short name of a library cell (clkinv_2).
std::string short_cell_name(const std::string& cell);

// Verilog of a timed path (no driver) from port in to port out, with
// instances stage1 to stageN on nets n1 to nN-1, and side loads side1 to
// sideJ driving output ports side1_out to sideJ_out.
std::string chain_verilog(const TimedPath& path, const std::string& module);

// The deck values that measure each stage, the path and each node's slew on
// both edges, and that check every node for settling: measures, node_ends,
// settle_checks, end_values, measured_values and loads.
std::map<std::string, std::string> chain_measure_values(const TimedPath& path, const Thresholds& thresholds,
                                                        double vdd);

// The keys of the results line that chain_measure_values asks for.
std::vector<std::string> chain_result_keys(const TimedPath& path);

// The timing of one edge, in seconds: the path, each stage's delay and the
// slew at each stage's output, divided by the library's derate for
// ngspice. input_slew is the slew at node n0, which ngspice measures and
// OpenSTA is given.
struct EdgeTiming {
    double path = 0;
    std::vector<double> stages;
    std::vector<double> slews;
    double input_slew = 0;
};

// The timing of both edges of one path in one tool.
struct PathTiming {
    EdgeTiming rise;
    EdgeTiming fall;
    const EdgeTiming& at(Edge edge) const { return edge == Edge::rise ? rise : fall; }
};

// Read one edge from the ngspice results line. Fails on a node that did not
// settle within 1% of its rail and on a delay or slew that is not positive.
EdgeTiming ngspice_timing(const ResultLine& line, const TimedPath& path, Edge edge, const Thresholds& thresholds,
                          double vdd, const std::string& deck);

// Read one edge from the OpenSTA figures (in the library's time unit). The
// slew of node k is the one it has when it rises or falls on that edge.
EdgeTiming sta_timing(const StaValues& values, const std::vector<ChainStage>& stages, Edge edge, double time_unit,
                      const std::string& log);

// Fail unless OpenSTA printed exactly the path and every stage of both
// edges, and both slews of every node after n0.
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
PathFigures path_figures(const PathTiming& ngspice, const PathTiming& sta);

// The bound on the worst path error, in percent.
constexpr double path_error_bound_pct = 10;

// One path's timing in both tools.
struct PathResult {
    TimedPath path;
    PathTiming ngspice;
    PathTiming sta;
};

// The largest error by magnitude, signed, and where it lies.
struct WorstError {
    double pct = 0;
    std::string where;
};

// The worst whole-path, stage delay and node slew errors of the bench. The
// first of equal magnitudes is kept.
struct BenchFigures {
    WorstError path;
    WorstError stage;
    WorstError slew;
};
BenchFigures bench_figures(const std::vector<PathResult>& results);

// The figure lines for signoff, "name = number", in a fixed order.
std::vector<std::string> figure_lines(const std::vector<PathResult>& results);

}  // namespace jetrim
