// Playback inverter
#pragma once

#include "fit/device.hpp"
#include "kit/corner.hpp"
#include "kit/kit.hpp"

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// The bound of a playback delay: the larger of 5% of the transistor delay and 2 ps.
constexpr double playback_share = 0.05;
constexpr double playback_floor = 2e-12;

// The output steps of the capacitance sweep (V) and the frequency of its AC runs (Hz).
constexpr double playback_step = 0.01;
constexpr double playback_frequency = 1e6;

// The output source's own capacitance must equal the sum of the three within this share.
constexpr double capacitance_sum_share = 0.01;

// The input slew of the reference run (s), and the multiples of the
// reference transition and of C_out that the delay points run at.
constexpr double reference_slew = 10e-12;
const std::vector<double>& playback_slew_factors();
const std::vector<double>& playback_load_factors();

// A delay point, both inverters on one edge of the output ("rise" or "fall")
// at one input slew and load (seconds and farads).
struct PlaybackPoint {
    double slew = 0;
    double load = 0;
    std::string edge;
    double transistor_delay = 0;
    double playback_delay = 0;
    double ratio = 0;
};

// The capacitances of the transistor inverter for one output edge (farads):
// C_M, C_DBn and C_DBp with the input at the rail it ends at, as the charge
// over the half swing up to the output's delay threshold, and the charge the
// input's edge pushes into the output over its whole swing while the output
// sits at the rail it starts from. BSIM's
// charges are not reciprocal, so that injection differs from C_M.
struct EdgeCapacitance {
    double c_m = 0;
    double c_dbn = 0;
    double c_dbp = 0;
    double c_inject = 0;
};

// The capacitances of the transistor inverter, each as charge over the
// supply's swing and the mean of the input at either rail (farads), and
// those of each output edge.
struct PlaybackCapacitance {
    EdgeCapacitance fall;
    EdgeCapacitance rise;
    double c_m = 0;
    double c_dbn = 0;
    double c_dbp = 0;
    double c_out() const { return c_m + c_dbn + c_dbp; }

    // The largest current the output drives over its swing with the input at each rail (A)
    double pull_up = 0;
    double pull_down = 0;
};

struct PlaybackResult {
    double c_m = 0;
    double c_dbn = 0;
    double c_dbp = 0;
    EdgeCapacitance fall;
    EdgeCapacitance rise;
    double reference_transition = 0;    // transistor inverter, middle load, reference slew, mean of both edges
    std::vector<PlaybackPoint> points;
    PlaybackPoint worst;
    double seconds = 0;                 // ngspice time of all three runs
};

// The playback ratio |t_playback - t_transistor| / max(0.05 t_transistor, 2 ps),
// failing on a delay that is not a finite number.
double playback_ratio(double transistor_delay, double playback_delay);

// The point with the greatest ratio, the first of equal ones. Fails on an empty list.
const PlaybackPoint& worst_playback(const std::vector<PlaybackPoint>& points);

// Integrate capacitance over the output from 0 to V_DD and divide by V_DD.
// Fails unless the levels run from 0 to vdd, rising.
double charge_over_swing(const std::vector<double>& levels, const std::vector<double>& capacitance, double vdd);

// Integrate capacitance over the half of the swing that an edge crosses before
// its delay threshold (V_DD down to V_DD/2 from the top, else 0 up to V_DD/2)
// and divide by V_DD/2. Fails unless the levels run from 0 to vdd through V_DD/2.
double charge_to_middle(const std::vector<double>& levels, const std::vector<double>& capacitance, double vdd,
                        bool from_top);

// The transistor netlist of a flavour: the extracted netlist of a library
// cell, or the project's netlist in cells/.
std::string flavour_netlist(const Flavour& flavour);

// The six ports of a flavour inverter in the kit's order, checked against
// the netlist's .subckt card.
void check_inverter_ports(const std::string& netlist, const std::string& cell);

// The values of decks/playback_capacitance.sp.
std::map<std::string, std::string> capacitance_values(const Corner& corner, const Flavour& flavour,
                                                      const std::string& netlist, const std::string& header);

// Read the results of decks/playback_capacitance.sp: both input rails, every
// output step, the three capacitances integrated and averaged. Fails on a
// missing or garbled line, a level off the sweep, and an output capacitance
// that differs from the sum of the three by more than 1% at either input rail.
PlaybackCapacitance read_capacitance(const std::string& text, const std::string& deck_path, double vdd);

// Read the injection sweep of decks/playback_capacitance.sp (the output held
// at 0 V and then at V_DD, the input stepped across the supply) into the
// rising and falling edges' c_inject. Fails on a missing or garbled line, a
// point off the sweep and an injection that is not positive.
void read_injection(const std::string& text, const std::string& deck_path, double vdd,
                    PlaybackCapacitance& capacitance);

// The plan of one delay point (seconds and farads): the input's rail-to-rail
// span, the load, the maximum step and the first hold after each edge.
struct DelayPlan {
    double slew = 0;
    double load = 0;
    double span = 0;
    double step = 0;
    double half = 0;
};

// The output transition expected under a load from a drive current: the
// charge of the 20% to 80% swing over that current. With the largest drive
// of the swing it lies below the transition a run measures.
double expected_transition(const PlaybackCapacitance& capacitance, double load, double vdd, double drive);

// Plan a point: the step a fiftieth of the faster edge's expected
// transition, the hold five times the slower edge's.
DelayPlan plan_point(const PlaybackCapacitance& capacitance, double slew, double load, double vdd);

// The values of decks/playback_delay.sp for its points.
std::map<std::string, std::string> delay_values(const Corner& corner, const Flavour& flavour,
                                                const std::string& netlist, const std::string& header,
                                                const std::string& nmos_subcircuit, const std::string& pmos_subcircuit,
                                                const PlaybackCapacitance& capacitance,
                                                const std::vector<DelayPlan>& plans);

// The measured values of one delay point (seconds).
struct DelayMeasure {
    double transistor_rise = 0;
    double transistor_fall = 0;
    double playback_rise = 0;
    double playback_fall = 0;
    double transistor_rise_transition = 0;
    double transistor_fall_transition = 0;
    double playback_rise_transition = 0;
    double playback_fall_transition = 0;
};

// Read the results of decks/playback_delay.sp, failing on a missing or
// garbled line and on a point whose step exceeds a fiftieth of any of its
// measured transitions.
std::vector<DelayMeasure> read_delays(const std::string& text, const std::string& deck_path,
                                      const std::vector<DelayPlan>& plans, bool check_steps = true);

// Give each point whose step exceeds a fiftieth of its fastest measured
// transition a step nine tenths of that, and say whether any point changed.
bool refine_steps(const std::vector<DelayMeasure>& measures, std::vector<DelayPlan>& plans);

// The error of a delay deck's unsettled.txt, naming the point's slew and
// load and the outputs at the end of each edge. Fails on a garbled file.
std::string unsettled_message(const std::string& text, const std::string& deck_path,
                              const std::vector<DelayPlan>& plans);

// Run the capacitance sweep, the reference point and the delay points of
// one flavour at one corner, and rate every point. The run folders are
// root/build/runs/playback/CORNER/FLAVOUR/wN. header_file is a model header
// to copy, or empty for the kit's own section.
PlaybackResult run_playback(const Kit& kit, const Corner& corner, const Flavour& flavour,
                            const std::string& nmos_subcircuit, const std::string& pmos_subcircuit,
                            const std::string& transistor_netlist, const std::string& header_file,
                            const std::string& root);

}  // namespace jetrim
