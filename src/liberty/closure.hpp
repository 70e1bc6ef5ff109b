// Library closure
#pragma once

#include "liberty/reader.hpp"
#include "math/table.hpp"

#include <optional>
#include <string>
#include <vector>

namespace jetrim {

// The digits a written max_capacitance keeps. It is rounded down, so that
// the written value stays closed.
constexpr int max_capacitance_digits = 6;

// The largest load at which an output transition table stays at or below
// output_limit for every input transition from its first index up to
// input_limit, as OpenSTA interpolates it. It is the table's last load when
// the table never passes the limit. It fails when the table's slew index
// stops short of input_limit or the table is past the limit at its first
// load.
double closed_load(const Table& table, double input_limit, double output_limit, const std::string& where);

// The least closed load of several tables, rounded down to
// max_capacitance_digits.
double closed_max_capacitance(const std::vector<Table>& tables, double input_limit, double output_limit,
                              const std::string& where);

// The greatest value of a table past output_limit within input_limit and
// load_limit, or none. The bilinear table is greatest at the corners of its
// cells, so it is read at every index point inside the limits and at the
// limits themselves. It fails when either limit lies beyond the table's
// index, where OpenSTA would extrapolate.
struct ClosurePoint {
    double slew = 0;
    double load = 0;
    double value = 0;
};
std::optional<ClosurePoint> closure_miss(const Table& table, double input_limit, double load_limit,
                                         double output_limit, const std::string& where);

// Check every output transition table of a library against its pin's
// max_capacitance and max_transition and its related input's
// max_transition (else default_max_transition). One line per table that
// passes its limit names the cell, pins, table and point. A missing limit or
// table fails the check.
std::vector<std::string> check_closure(const liberty::Group& library, const std::string& source);

}  // namespace jetrim
