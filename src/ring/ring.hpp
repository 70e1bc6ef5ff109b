// Ring oscillator
#pragma once

#include "characterize/context.hpp"
#include "characterize/thresholds.hpp"

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// The times (s) at which a node crosses one level, each direction in time order.
struct Crossings {
    std::vector<double> rising;
    std::vector<double> falling;
};

// Find the crossings of a sampled node voltage through a level, interpolated
// linearly between samples. A sample exactly on the level counts once.
Crossings find_crossings(const std::vector<double>& times, const std::vector<double>& values, double level);

// The period and both half-periods at one node, averaged over cycles
// first to last. Cycle k begins at the node's k-th rising crossing (counted
// from 1) and ends at the next one. The rising half runs from a rising
// crossing to the next falling one.
struct HalfPeriods {
    double period = 0;
    double rising_half = 0;
    double falling_half = 0;
    double start = 0;  // first rising crossing of the cycles
    double end = 0;    // rising crossing that ends the last cycle
};

// Fail, naming where the crossings came from, unless the node has a rising
// crossing after the last cycle and exactly one falling crossing inside each
// cycle.
HalfPeriods measure_half_periods(const Crossings& crossings, int first_cycle, int last_cycle, const std::string& where);

// One node's samples.
struct NodeWave {
    std::string node;
    std::vector<double> times;
    std::vector<double> values;
};

// A stage's delays, 50% to 50% by the library's thresholds, and its output
// slews, lower to upper threshold divided by the derate, each averaged over
// its edges inside the cycles. Rise and fall name the output edge.
struct StageTiming {
    double rise_delay = 0;
    double fall_delay = 0;
    double rise_slew = 0;
    double fall_slew = 0;
    int edges = 0;  // output edges averaged, both directions
};

// Measure an inverting stage from its input and output between two times.
// Fails when either output edge is missing there or an edge lacks its
// input edge or slew crossings.
StageTiming measure_stage(const NodeWave& input, const NodeWave& output, double vdd, const Thresholds& thresholds,
                          double start, double end);

// Read the nodes written by ngspice's wrdata with one time column and the
// vector names in its first line. Fails on a missing node, a short or
// non-numeric row, or time that does not increase.
std::vector<NodeWave> read_node_waves(const std::string& text, const std::vector<std::string>& nodes,
                                      const std::string& path);

// How a ring runs. The first slice runs for first_stop. Its count of
// cycles at the measured node sets the stop time and the step of the next
// run, and a run is extended at most extensions times until the cycles have
// passed.
struct RingOptions {
    int stages = 11;
    int first_cycle = 3;
    int last_cycle = 8;
    double first_stop = 2e-9;
    int extensions = 3;
    int worker = 0;
};

// One transient of the ring: stop time and maximum step (s).
struct RingRun {
    double stop = 0;
    double step = 0;
};

// The run after one that found these rising crossings at the measured node.
// With a period it runs one period past the cycles at a fortieth of a stage
// delay, never shorter or coarser than the last run. Without one it runs
// four times as long at the same number of steps.
RingRun next_ring_run(const RingRun& last, const std::vector<double>& rising, int stages, int last_cycle);

// Say whether a run found every cycle at a step no coarser than its crossings ask for.
bool ring_run_done(const RingRun& run, const std::vector<double>& rising, int stages, int last_cycle);

// The ring's result. Stage k (from 1) drives node k modulo the stage count,
// and the half-periods are measured at node n0, the first stage's input.
struct RingResult {
    HalfPeriods half;
    std::vector<StageTiming> stages;
    RingRun run;
    int runs = 0;
    std::string deck;
};

// The node names of the ring, n0 to n(N-1).
std::vector<std::string> ring_nodes(int stages);

// The values of decks/ring.sp for one run.
std::map<std::string, std::string> ring_deck_values(const CellSetup& setup, const RingOptions& options,
                                                    const RingRun& run);

// Run the ring in ngspice and measure it. A ring that has not run every
// cycle after the last extension fails with its corner.
RingResult simulate_ring(const CellSetup& setup, const Thresholds& thresholds, const RingOptions& options);

// A signed error in percent of a reference.
double signed_percent(double value, double reference);

// The errors of the paths from a rising and a falling start, in percent.
struct EdgeErrors {
    double rising_start = 0;
    double falling_start = 0;
};

// The error of larger magnitude and the start that gives it. On a tie the
// rising start is named.
struct WorseEdge {
    double error = 0;
    std::string start;
};
WorseEdge worse_edge(const EdgeErrors& errors);

}  // namespace jetrim
