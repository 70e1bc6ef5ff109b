// Library closure

#include "liberty/closure.hpp"

#include "kit/error.hpp"
#include "liberty/reader.hpp"
#include "characterize/ranges.hpp"

#include <algorithm>
#include <fmt/format.h>

namespace jetrim {

namespace {

// Allow for the rounding of a value read back from ten digits
constexpr double limit_slack = 1e-9;

bool past(double value, double limit) { return value > limit * (1 + limit_slack); }

// The index points up to a limit, then the limit itself
std::vector<double> points_within(const std::vector<double>& index, double limit) {
    std::vector<double> points;
    for (double value : index)
        if (value < limit)
            points.push_back(value);
    points.push_back(limit);
    return points;
}

// Check a table, naming where it came from
void check_named_table(const Table& table, const std::string& where) {
    try {
        check_table(table);
    } catch (const std::exception& error) {
        throw Error(fmt::format("{}: {}", where, error.what()));
    }
}

void check_limits(const Table& table, double input_limit, const std::string& where) {
    check_named_table(table, where);
    if (!(input_limit > 0))
        throw Error(fmt::format("{}: the input limit {} is not positive", where, input_limit));
    if (past(input_limit, table.index_1.back()))
        throw Error(fmt::format("{}: index_1 ends at {:.6g}, short of the max_transition of {:.6g}, so OpenSTA "
                                "would extrapolate",
                                where, table.index_1.back(), input_limit));
    if (input_limit < table.index_1.front())
        throw Error(fmt::format("{}: the max_transition of {:.6g} lies below index_1's first point {:.6g}", where,
                                input_limit, table.index_1.front()));
}

}  // namespace

double closed_load(const Table& table, double input_limit, double output_limit, const std::string& where) {
    check_limits(table, input_limit, where);
    if (!(output_limit > 0))
        throw Error(fmt::format("{}: the output limit {} is not positive", where, output_limit));

    // Find where each slew's line first passes the limit
    double closed = table.index_2.back();
    for (double slew : points_within(table.index_1, std::min(input_limit, table.index_1.back()))) {
        double before = interpolate(table, slew, table.index_2.front());
        if (past(before, output_limit))
            throw Error(fmt::format("{}: the transition is {:.6g} at input {:.6g} and the first load {:.6g}, past "
                                    "the max_transition of {:.6g}, so no load is closed",
                                    where, before, slew, table.index_2.front(), output_limit));
        for (std::size_t j = 1; j < table.index_2.size(); ++j) {
            double value = interpolate(table, slew, table.index_2[j]);
            if (value > output_limit) {
                double share = (output_limit - before) / (value - before);
                closed = std::min(closed, table.index_2[j - 1] + share * (table.index_2[j] - table.index_2[j - 1]));
                break;
            }
            before = value;
        }
    }
    return closed;
}

double closed_max_capacitance(const std::vector<Table>& tables, double input_limit, double output_limit,
                              const std::string& where) {
    if (tables.empty())
        throw Error(fmt::format("{}: no transition table to close", where));
    double least = 0;
    for (std::size_t k = 0; k < tables.size(); ++k) {
        double load = closed_load(tables[k], input_limit, output_limit, fmt::format("{} table {}", where, k + 1));
        least = k == 0 ? load : std::min(least, load);
    }
    return round_down_significant(least, max_capacitance_digits);
}

std::optional<ClosurePoint> closure_miss(const Table& table, double input_limit, double load_limit,
                                         double output_limit, const std::string& where) {
    check_limits(table, input_limit, where);
    if (!(load_limit > 0))
        throw Error(fmt::format("{}: max_capacitance {} is not positive", where, load_limit));
    if (past(load_limit, table.index_2.back()))
        throw Error(fmt::format("{}: index_2 ends at {:.6g}, short of the max_capacitance of {:.6g}, so OpenSTA "
                                "would extrapolate",
                                where, table.index_2.back(), load_limit));
    if (load_limit < table.index_2.front())
        throw Error(fmt::format("{}: the max_capacitance of {:.6g} lies below index_2's first point {:.6g}", where,
                                load_limit, table.index_2.front()));

    // Keep the greatest value past the limit
    std::optional<ClosurePoint> worst;
    for (double slew : points_within(table.index_1, std::min(input_limit, table.index_1.back())))
        for (double load : points_within(table.index_2, std::min(load_limit, table.index_2.back()))) {
            double value = interpolate(table, slew, load);
            if (past(value, output_limit) && (!worst || value > worst->value))
                worst = ClosurePoint{slew, load, value};
        }
    return worst;
}

namespace {

const liberty::Group* find_pin(const liberty::Group& cell, const std::string& name) {
    for (const liberty::Group* pin : cell.children("pin"))
        if (!pin->names.empty() && pin->names.front() == name)
            return pin;
    return nullptr;
}

std::optional<double> number_of(const liberty::Group& group, const std::string& name, const std::string& where) {
    const liberty::Attribute* attribute = group.find(name);
    if (attribute == nullptr)
        return std::nullopt;
    if (attribute->complex || attribute->values.size() != 1)
        throw Error(fmt::format("{}: {} is not one number", where, name));
    return liberty::number_value(attribute->values.front(), fmt::format("{}: {}", where, name));
}

}  // namespace

std::vector<std::string> check_closure(const liberty::Group& library, const std::string& source) {
    std::vector<std::string> misses;
    auto default_limit = number_of(library, "default_max_transition", source);
    int outputs = 0;
    for (const liberty::Group* cell : library.children("cell")) {
        std::string cell_name = cell->names.empty() ? "?" : cell->names.front();
        for (const liberty::Group* pin : cell->children("pin")) {
            const liberty::Attribute* direction = pin->find("direction");
            if (direction == nullptr || direction->values.size() != 1 || direction->values.front() != "output")
                continue;
            ++outputs;
            std::string pin_name = pin->names.empty() ? "?" : pin->names.front();
            std::string where = fmt::format("{}: cell {} pin {}", source, cell_name, pin_name);

            // Read the pin's limits
            auto load_limit = number_of(*pin, "max_capacitance", where);
            if (!load_limit)
                throw Error(fmt::format("{}: no max_capacitance", where));
            auto output_limit = number_of(*pin, "max_transition", where);
            if (!output_limit)
                output_limit = default_limit;
            if (!output_limit)
                throw Error(fmt::format("{}: no max_transition and no default_max_transition", where));

            auto timings = pin->children("timing");
            if (timings.empty())
                throw Error(fmt::format("{}: no timing group", where));
            for (const liberty::Group* timing : timings) {
                const liberty::Attribute* related = timing->find("related_pin");
                if (related == nullptr || related->values.size() != 1)
                    throw Error(fmt::format("{}: a timing group has no related_pin", where));
                std::string input = related->values.front();
                std::string arc_where = fmt::format("{} from {}", where, input);

                // Take the related input's max_transition, else the library's
                const liberty::Group* input_pin = find_pin(*cell, input);
                if (input_pin == nullptr)
                    throw Error(fmt::format("{}: no pin {}", arc_where, input));
                auto input_limit = number_of(*input_pin, "max_transition", arc_where);
                if (!input_limit)
                    input_limit = default_limit;
                if (!input_limit)
                    throw Error(fmt::format("{}: pin {} has no max_transition and there is no default_max_transition",
                                            arc_where, input));

                // Read both transition tables at the limits
                for (const char* name : {"rise_transition", "fall_transition"}) {
                    auto groups = timing->children(name);
                    std::string table_where = fmt::format("{} {}", arc_where, name);
                    if (groups.size() != 1)
                        throw Error(fmt::format("{}: {} tables, not one", table_where, groups.size()));
                    Table table = liberty::read_table(library, *groups.front(), table_where);
                    auto miss = closure_miss(table, *input_limit, *load_limit, *output_limit, table_where);
                    if (miss)
                        misses.push_back(fmt::format("{}: {:.6g} at input transition {:.6g} and load {:.6g}, past "
                                                     "max_transition {:.6g} inside max_capacitance {:.6g}",
                                                     table_where, miss->value, miss->slew, miss->load, *output_limit,
                                                     *load_limit));
                }
            }
        }
    }
    if (outputs == 0)
        throw Error(fmt::format("{}: no output pin to check", source));
    return misses;
}

}  // namespace jetrim
