// Table curves
#pragma once

#include "liberty/reader.hpp"
#include "math/table.hpp"

#include <array>
#include <string>
#include <vector>

namespace jetrim::liberty {

// The tables of a timing arc in the order of a curves file's columns
constexpr std::array<const char*, 4> curve_tables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

// One timing arc of a cell. Whatever the library's units, the slews and
// values are in ns and the loads in pF.
struct TimingArc {
    std::string cell;
    std::string pin;
    std::string related_pin;
    std::string when;
    std::array<Table, 4> tables;
};

// The arc's name in messages, such as "A to Y", and in file names, such as
// A_to_Y
std::string arc_label(const TimingArc& arc);
std::string arc_file_name(const TimingArc& arc);

// Find a cell by its name, else by the kit's prefix and the short name. A
// library without it fails with one line.
const Group& find_cell(const Group& library, const std::string& name, const std::string& source);

// Read every timing arc of the cell's output pins in file order. An output
// without a timing group, a timing group without one of the four tables, a
// table over other variables than input_net_transition and
// total_output_net_capacitance, and a unit other than ps, ns or us of time
// and ff or pf of capacitance each fail.
std::vector<TimingArc> timing_arcs(const Group& library, const Group& cell, const std::string& source);

// The first, the middle and the last point of the arc's slew axis, taken
// from its cell_rise table. An even axis gives the lower of its two middle
// points, and an axis of two points the mean of both.
std::vector<double> default_slews(const TimingArc& arc);

// Every load of the arc's four tables in increasing order, with loads that
// agree to 1e-9 relative taken as one, and `between` evenly spaced loads
// inside each interval. OpenSTA's curve is straight between two loads of a
// table, which a plot on a log scale of load shows only through the loads
// between.
std::vector<double> arc_loads(const TimingArc& arc, int between);

// The four tables at each slew along the loads, interpolated as OpenSTA
// does. A load on the index_2 of all four tables, to 1e-9 relative, is on
// the grid. A slew or load past either end of a table's axis, beyond 1e-9
// relative, fails, because the curves show what the tables hold and never
// extrapolate.
struct Curves {
    std::vector<double> slews;
    std::vector<double> loads;
    std::vector<bool> on_grid;
    std::array<std::vector<std::vector<double>>, 4> values;  // [table][slew][load]
};
Curves sample_curves(const TimingArc& arc, const std::vector<double>& slews, const std::vector<double>& loads,
                     const std::string& where);

// Write curves as gnuplot data: the comment lines, a line of the slews,
// then one block per slew, two blank lines apart, with a row per load that
// ends in 1 on the grid and 0 off it.
std::string curves_text(const Curves& curves, const std::vector<std::string>& comments);

// The arc of the same pin, related pin and condition, failing with one line
// when the library has none.
const TimingArc& matching_arc(const std::vector<TimingArc>& arcs, const TimingArc& like, const std::string& source);

// Check that two libraries give the same nom_process, nom_voltage and
// nom_temperature, to 1e-9 relative, so that their curves compare.
void check_same_conditions(const Group& library, const std::string& source, const Group& other,
                           const std::string& other_source);

}  // namespace jetrim::liberty
