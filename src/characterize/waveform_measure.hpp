// Measured driver waveform
#pragma once

#include "characterize/context.hpp"
#include "characterize/thresholds.hpp"
#include "characterize/waveform.hpp"
#include "liberty/reader.hpp"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace jetrim {

// The waveform's name in the Liberty and the cell of its stage.
inline const char* measured_waveform_name = "clkinv_2_stage";
inline const char* waveform_stage_cell = "sky130_fd_sc_hd__clkinv_2";

// A row starts at the last instant within 0.1% of its starting rail and its
// share 1 stands at 99% of the swing.
constexpr double start_band = 0.001;
constexpr double end_share = 0.99;

// A row is accepted when its achieved slew lies within 2% of its slew, and
// the first estimate of its load is corrected at most four times.
constexpr double slew_tolerance = 0.02;
constexpr int load_corrections = 4;

// The straight ramp that drives the first clkinv_2 of the chain (s).
constexpr double driver_ramp_slew = 50e-12;

// The shares of each row: 0, 0.1, ..., 0.9, 0.95, 0.98 and 1.
std::vector<double> row_shares();

// The stage output as wrdata writes it: a time and a voltage per line.
struct OutputSamples {
    std::vector<double> times;
    std::vector<double> volts;
};

// Read a wrdata file, failing on a missing file, a line that is not two
// numbers, fewer than two samples or a time that does not rise.
OutputSamples read_output_samples(const std::string& path);

// One edge of the stage output: the time from the trimmed start to each
// share of row_shares(), and the achieved slew (its slew thresholds apart,
// divided by the derate).
struct StageEdge {
    std::vector<double> times;
    double slew = 0;
};

// Measure the edge that lies between two times of the samples. A falling
// edge counts its share from the supply down. It fails unless the output
// starts within 0.1% of its rail and reaches 99% of its swing.
StageEdge measure_stage_edge(const OutputSamples& samples, double from, double to, bool rising, double vdd,
                             const Thresholds& thresholds, const std::string& where);

// The row of an edge for a slew: its times scaled so that it crosses its slew
// thresholds slew * derate apart, starting at 0.
std::vector<double> edge_row(const StageEdge& edge, bool rising, double slew, const Thresholds& thresholds);

// Sort slews and keep one of each group equal to 1e-9 relative.
std::vector<double> merge_slews(std::vector<double> slews);

// Rows a decade of every waveform. A slew between rows takes the nearest
// row's shape, so sparse rows would put a step into the delay halfway
// between two of them that no index point can follow.
constexpr double fill_rows_per_decade = 20;

// Add slews spaced fill_rows_per_decade a decade between the least and the
// greatest, then sort and merge them.
std::vector<double> fill_slews(std::vector<double> slews);

// The slew list of a corner (s): every index_1 value of every arc in every
// index file CELL/CORNER.idx under the index folder, filled.
struct SlewList {
    std::vector<double> slews;
    int files = 0;
};
SlewList corner_slews(const std::string& index_folder, const std::string& corner);

// How many cells hold an index file CELL/CORNER.idx under the index folder.
int corner_index_files(const std::string& index_folder, const std::string& corner);

// The slew list of a corner that has no committed index yet (s): every
// index_1 value of the kit's own index of each cell that has a folder under
// the index folder, stretched to end at the corner's max_transition (ns),
// filled. files counts those cells.
SlewList kit_slews(const std::string& index_folder, const liberty::Group& kit_library, double max_transition);

// A load (F) and the slew (s) it gave one edge.
struct LoadSlew {
    double load = 0;
    double slew = 0;
};

// The load expected to give a slew, interpolated in log-log between the two
// neighbouring loads whose slews bracket it, or linearly in load where the
// smaller of them is 0. It fails when no pair brackets the slew.
double estimate_load(std::vector<LoadSlew> points, double slew, const std::string& where);

// The slew expected at a load, interpolated the same way between the loads
// around it. It fails for a load outside the points.
double expected_slew(std::vector<LoadSlew> points, double load, const std::string& where);

// Whether an achieved slew lies within slew_tolerance of its slew.
bool within_tolerance(double achieved, double slew);

// One transient of the stage deck: its load, and the expected output slews
// of its faster and slower edge (s) that set its step and hold. A point with
// no expected slews takes them from the point before, grown by the load.
struct StagePlan {
    double load = 0;
    double fast = 0;
    double slow = 0;
};

// The values of decks/waveform.sp. The deck stops after the first point at
// which both edges are slower than stop_slew, unless stop_slew is 0.
std::map<std::string, std::string> waveform_deck_values(const CellSetup& setup, const Thresholds& thresholds,
                                                        const std::vector<StagePlan>& plans, double stop_slew);

// The loads of the sweep: no capacitor, then 1 fF up in four steps a decade.
std::vector<double> sweep_loads();

// A transient of the stage and its two output edges.
struct StagePoint {
    double load = 0;
    StageEdge fall;
    StageEdge rise;
    double fall_delay = 0;
    double rise_delay = 0;
};

// What simulates the plans of one deck and measures each point that ran. A
// deck with a stop slew may stop early, as decks/waveform.sp does.
using StageSimulator = std::function<std::vector<StagePoint>(const std::vector<StagePlan>& plans, double stop_slew)>;

// Runs decks/waveform.sp in a new run folder for each deck (w0, w1, ...)
// and measures both output edges of each point from its samples.
class StageDeckRunner {
public:
    StageDeckRunner(const CellSetup& setup, const Thresholds& thresholds) : setup_(setup), thresholds_(thresholds) {}

    std::vector<StagePoint> run(const std::vector<StagePlan>& plans, double stop_slew);
    int transients() const { return transients_; }
    double seconds() const { return seconds_; }

private:
    const CellSetup& setup_;
    Thresholds thresholds_;
    int worker_ = 0;
    int transients_ = 0;
    double seconds_ = 0;
};

// One row of the measured waveform and how it was made.
struct MeasuredRow {
    double slew = 0;
    double load = 0;
    double achieved = 0;
    bool fastest = false;
};

struct WaveformMeasurement {
    DriverWaveform waveform;
    std::vector<MeasuredRow> rise_rows;
    std::vector<MeasuredRow> fall_rows;
    int transients = 0;
    double seconds = 0;
    double largest_load = 0;
};

// Find the rows of a waveform with a simulator: sweep the load, estimate
// each row's load, correct it at most load_corrections times and build each
// row from its point. Progress lines begin with the label. Fails with one
// line when a row cannot be reached.
WaveformMeasurement search_waveform(const std::vector<double>& slews, const Thresholds& thresholds,
                                    const StageSimulator& simulate, const std::string& label);

// Measure the waveform of a clkinv_2 stage at a setup's corner, one row per
// slew for each edge, with decks/waveform.sp.
WaveformMeasurement measure_waveform(const CellSetup& setup, const Thresholds& thresholds,
                                     const std::vector<double>& slews);

// The delay of a clkinv_2 stage with no capacitor at a setup's corner, the
// mean of its two edges from input to output at the delay thresholds (s).
double measure_stage_delay(const CellSetup& setup, const Thresholds& thresholds);

}  // namespace jetrim
