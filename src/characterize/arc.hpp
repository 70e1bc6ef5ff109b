// Arc tables
#pragma once

#include "characterize/context.hpp"
#include "characterize/thresholds.hpp"
#include "characterize/truth.hpp"
#include "math/table.hpp"
#include "spice/runner.hpp"

#include <functional>
#include <mutex>
#include <optional>
#include <string>
#include <vector>

namespace jetrim {

// A point of an arc: input slew (s) and load (F), with its step and the time
// allowed for each edge to settle.
struct ArcPoint {
    double slew = 0;
    double load = 0;
    double step = 0;
    double half = 0;
};

// The four values of one point (seconds).
struct ArcValues {
    double cell_rise = 0;
    double cell_fall = 0;
    double rise_transition = 0;
    double fall_transition = 0;
};

// Pick the slowest of each value.
ArcValues slowest(const ArcValues& a, const ArcValues& b);

// The four tables of an arc over one index.
struct ArcTables {
    std::vector<double> index_1;  // slew, s
    std::vector<double> index_2;  // load, F
    Table cell_rise, cell_fall, rise_transition, fall_transition;
};

// Interpolate all four tables at a point.
ArcValues interpolate_all(const ArcTables& tables, double slew, double load);

// Shares of the allowed error of each of the four values, simulated against
// interpolated.
std::vector<double> value_shares(const ArcValues& simulated, const ArcValues& interpolated);

// An edge has settled when its output lies within 1% of the supply of its rail.
constexpr double settle_fraction = 0.01;
bool settled(double level, double rail, double vdd);

// The rails an output ends its first and second edge at.
struct EdgeRails {
    double first = 0;
    double second = 0;
};
EdgeRails edge_rails(bool first_high, double vdd);

// Fill a deck's first_rail, second_rail and settle_band.
void add_settle_values(std::map<std::string, std::string>& values, bool first_high, double vdd);

// The point a deck gave up on, read from its unsettled.txt: the point's
// number in the deck and the output at the end of each edge.
struct UnsettledPoint {
    int point = -1;
    double first_end = 0;
    double second_end = 0;
};
UnsettledPoint read_unsettled(const std::string& text, const std::string& deck_path, int points);

// The point a finished deck gave up on, if its run folder holds unsettled.txt.
std::optional<UnsettledPoint> find_unsettled(const RunFolder& folder, const std::string& deck_path, int points);

// A deck that finished, or one still running: its number in the arc, its
// worker, and the points of the run done so far out of all of them, each
// point counted once per side state.
struct DeckDone {
    int deck = 0;
    int worker = 0;
    int done = 0;
    int total = 0;
    bool finished = true;
};

// Split the numbers of a deck's points over at most jobs workers, point k
// to worker k modulo the workers. No points still give one empty worker.
std::vector<std::vector<std::size_t>> split_points(std::size_t points, int jobs);

// Put each worker's values back in the order of the points, failing unless
// every worker returned one value per point it was given.
std::vector<ArcValues> gather_values(const std::vector<std::vector<std::size_t>>& chunks,
                                     const std::vector<std::vector<ArcValues>>& values);

// The values of decks/arc.sp shared by every point of one sensitising
// state. The points, slews, loads, steps and halves are left to the caller.
std::map<std::string, std::string> arc_deck_values(const CellSetup& setup, const ArcSpec& arc, const SideState& state,
                                                   std::size_t state_number, const Thresholds& thresholds);

// Fill a deck's input edges from the driver waveform, or a straight ramp
// when the cell has none. For each edge the deck gets every row it uses once
// as a shape ending at 1 (EDGE_shapes, EDGE_count points each), each point's
// shape and span (EDGE_shape_of, EDGE_spans) and the levels of the shares.
void add_input_edges(std::map<std::string, std::string>& values, const CellSetup& setup,
                     const std::vector<ArcPoint>& points, const Thresholds& thresholds);

// Runs the arc decks of one arc and counts the transients.
class ArcSimulator {
public:
    ArcSimulator(const CellSetup& setup, const ArcSpec& arc, const Thresholds& thresholds);
    virtual ~ArcSimulator() = default;

    // Simulate points in every sensitising state and keep the slowest.
    virtual std::vector<ArcValues> run(const std::vector<ArcPoint>& points);

    // Report each finished deck, and a long deck while it runs. The report is
    // called from the worker threads, one at a time.
    void set_deck_done(std::function<void(const DeckDone&)> report) { deck_done_ = std::move(report); }

    const CellSetup& setup() const { return setup_; }
    const Thresholds& thresholds() const { return thresholds_; }

    // The longer of the two input edges that drive a slew (seconds)
    double longest_edge(double slew) const;
    int transients() const { return transients_; }
    double seconds() const { return seconds_; }
    std::string last_deck() const { return last_deck_; }

protected:
    int transients_ = 0;
    double seconds_ = 0;

private:
    std::vector<ArcValues> run_state(const SideState& state, std::size_t state_number,
                                     const std::vector<ArcPoint>& points);
    const CellSetup& setup_;
    ArcSpec arc_;
    Thresholds thresholds_;
    int decks_ = 0;
    std::string last_deck_;
    std::function<void(const DeckDone&)> deck_done_;
    std::mutex progress_;
    int points_done_ = 0;
    int points_total_ = 0;
};

}  // namespace jetrim
