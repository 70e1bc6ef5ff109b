// Alpha-power fit

#include "fit/fit.hpp"

#include "kit/error.hpp"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <limits>

namespace jetrim {

namespace {

// Parameters of the joint fit, V_D0 held
enum Parameter { threshold, exponent, log_gain, slope_of_lambda, grading_exponent, slope_factor, parameter_count };
using Vector = Eigen::Matrix<double, parameter_count, 1>;

const int joint_rounds = 5;
const int squares_rounds = 3;
const int iterations = 200;
const double slope_low = 1.0;
const double slope_high = 2.5;
const double grading_high = 3.0;
const double grading_margin = 0.05;
const double lambda_high = 5.0;
const double search_alpha_low = 0.5;
const double search_alpha_high = 4.0;
const double bound_tolerance = 1e-4;

struct Bounds {
    Vector low;
    Vector high;
};

AlphaPower model_of(const Vector& p, const AlphaPower& base) {
    AlphaPower model = base;
    model.v_t = p[threshold];
    model.alpha = p[exponent];
    model.k_s = std::exp(p[log_gain]);
    model.lambda = p[slope_of_lambda];
    model.grading = p[grading_exponent];
    model.slope = p[slope_factor];
    return model;
}

// Keep the grading exponent below alpha, so that the off current falls with V_GS
void clamp(Vector& p, const Bounds& bounds) {
    for (int j = 0; j < parameter_count; ++j)
        p[j] = std::clamp(p[j], bounds.low[j], bounds.high[j]);
    p[grading_exponent] = std::clamp(p[grading_exponent], 0.0, std::min(grading_high, p[exponent] - grading_margin));
}

// Relative errors, the transfer points and the saturation points (the knee
// points among them) weighted equally as two groups. With worst_first they
// are raised to the fourth power, so that their squares sum to the
// eighth-power norm, which comes near the worst point that the gate judges.
// Plain squares let a few points near the knee of the lowest output level
// carry the miss. Higher powers stop at the iteration cap in other minima,
// which moved one playback inverter and one alpha past their bounds.
Eigen::VectorXd residuals(const Vector& p, const AlphaPower& base, const FitPoints& points, bool worst_first) {
    AlphaPower model = model_of(p, base);
    Eigen::VectorXd r(points.transfer.size() + points.saturation.size() + points.knee.size());
    double transfer_weight = 1 / std::sqrt(static_cast<double>(points.transfer.size()));
    double saturation_weight = 1 / std::sqrt(static_cast<double>(points.saturation.size() + points.knee.size()));
    Eigen::Index row = 0;
    auto shape = [worst_first](double error) { return worst_first ? error * error * error * error : error; };

    // Reuse the gate's terms along each output curve, since the fitted points are all forward
    GateTerms gate;
    gate.v_gs = std::numeric_limits<double>::quiet_NaN();
    auto error_of = [&](const FitPoint& point) {
        if (!(point.v_gs == gate.v_gs))
            gate = model.gate_terms(point.v_gs);
        return AlphaPower::forward_current(gate, point.v_ds) / point.current - 1;
    };
    for (const auto& point : points.transfer)
        r[row++] = transfer_weight * shape(error_of(point));
    for (const auto& point : points.saturation)
        r[row++] = saturation_weight * shape(error_of(point));
    for (const auto& point : points.knee)
        r[row++] = saturation_weight * shape(error_of(point));
    return r;
}

double cost_of(const Eigen::VectorXd& r) { return r.squaredNorm(); }


// Levenberg-Marquardt with a central-difference Jacobian, projected onto the bounds
Vector least_squares(Vector p, const AlphaPower& base, const FitPoints& points, const Bounds& bounds, bool worst_first,
                     double& cost) {
    clamp(p, bounds);
    Eigen::VectorXd r = residuals(p, base, points, worst_first);
    cost = cost_of(r);
    double damping = 1e-3;
    for (int iteration = 0; iteration < iterations; ++iteration) {
        // Differentiate each parameter
        Eigen::MatrixXd jacobian(r.size(), parameter_count);
        for (int j = 0; j < parameter_count; ++j) {
            double h = 1e-6 * std::max(1.0, std::fabs(p[j]));
            Vector up = p, down = p;
            up[j] += h;
            down[j] -= h;
            jacobian.col(j) = (residuals(up, base, points, worst_first) - residuals(down, base, points, worst_first)) / (2 * h);
        }

        // Try damped steps until one lowers the cost
        Eigen::MatrixXd normal = jacobian.transpose() * jacobian;
        Eigen::VectorXd gradient = jacobian.transpose() * r;
        bool improved = false;
        for (int attempt = 0; attempt < 12 && !improved; ++attempt) {
            Eigen::MatrixXd damped = normal;
            for (int j = 0; j < parameter_count; ++j)
                damped(j, j) += damping * (normal(j, j) + 1e-12);
            Vector step = damped.ldlt().solve(-gradient);
            Vector trial = p + step;
            clamp(trial, bounds);
            Eigen::VectorXd trial_r = residuals(trial, base, points, worst_first);
            double trial_cost = cost_of(trial_r);
            if (std::isfinite(trial_cost) && trial_cost < cost) {
                bool converged = cost - trial_cost < 1e-14 * std::max(cost, 1e-30);
                p = trial;
                r = trial_r;
                cost = trial_cost;
                damping = std::max(damping / 3, 1e-9);
                improved = true;
                if (converged)
                    return p;
            } else {
                damping *= 4;
            }
        }
        if (!improved)
            break;
    }
    return p;
}

// Sum of squared relative errors of the below-knee points at one V_D0
double knee_cost(const AlphaPower& model, const std::vector<FitPoint>& points) {
    double sum = 0;
    for (const auto& point : points) {
        double error = model.current(point.v_gs, point.v_ds) / point.current - 1;
        sum += error * error;
    }
    return sum;
}

// V_D0 from the below-knee points, on a grid and then by golden section
double fit_knee(AlphaPower model, const std::vector<FitPoint>& points) {
    double low = v_d0_low, high = model.vdd;
    const int grid = 400;
    double best = low, best_cost = std::numeric_limits<double>::infinity();
    for (int k = 0; k <= grid; ++k) {
        model.v_d0 = low + (high - low) * k / grid;
        double cost = knee_cost(model, points);
        if (cost < best_cost) {
            best_cost = cost;
            best = model.v_d0;
        }
    }
    double spacing = (high - low) / grid;
    double a = std::max(low, best - spacing), b = std::min(high, best + spacing);
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    for (int k = 0; k < 60; ++k) {
        double c = b - ratio * (b - a), d = a + ratio * (b - a);
        model.v_d0 = c;
        double cost_c = knee_cost(model, points);
        model.v_d0 = d;
        double cost_d = knee_cost(model, points);
        if (cost_c < cost_d)
            b = d;
        else
            a = c;
    }
    return (a + b) / 2;
}

bool even(std::size_t index) { return index % 2 == 0; }

}  // namespace

std::optional<double> constant_current_threshold(const Curve& transfer, double target) {
    if (transfer.current.empty() || transfer.current.front() >= target)
        return std::nullopt;
    for (std::size_t k = 1; k < transfer.current.size(); ++k) {
        if (transfer.current[k] < target)
            continue;
        double low = transfer.current[k - 1], high = transfer.current[k];
        if (low <= 0)
            return transfer.voltage[k];
        double share = std::log(target / low) / std::log(high / low);
        return transfer.voltage[k - 1] + share * (transfer.voltage[k] - transfer.voltage[k - 1]);
    }
    return std::nullopt;
}

std::vector<bool> fitted_level_flags(std::size_t level_count) {
    std::size_t gaps = fitted_levels - 1;
    if (level_count < fewest_output_levels)
        throw Error(fmt::format("{} output levels are too few to hold one out between each pair of the {} fitted "
                                "levels",
                                level_count, fitted_levels));
    std::vector<bool> fitted(level_count, false);
    std::size_t steps = level_count - 1;
    for (std::size_t j = 0; j <= gaps; ++j)
        fitted[(2 * j * steps + gaps) / (2 * gaps)] = true;
    return fitted;
}

FitPoints select_points(const DeviceSweeps& sweeps, const Device& device, double thermal) {
    FitPoints points;
    const Curve& transfer = sweeps.transfer;
    if (transfer.current.empty())
        throw Error(fmt::format("{}: the transfer sweep is empty", device.name));
    points.i_d0 = transfer.current.back();
    if (!(points.i_d0 > 0))
        throw Error(fmt::format("{}: I_D0 at V_GS = V_DS = {} V is {} A, not positive", device.name, sweeps.vdd,
                                points.i_d0));

    // Find the window's lower edge by current
    std::size_t lower = transfer.current.size();
    for (std::size_t k = transfer.current.size(); k-- > 0;) {
        if (transfer.current[k] < window_share * points.i_d0)
            break;
        lower = k;
    }
    points.window_vgs = transfer.voltage[lower];
    points.window_current = transfer.current[lower];
    if (std::fabs(sweeps.levels.front() - points.window_vgs) > sweeps.step / 2)
        throw Error(fmt::format("{}: the deck placed its first output level at {} V, but the window starts at {} V",
                                device.name, sweeps.levels.front(), points.window_vgs));

    // Centre the V_T search on the constant-current threshold, else on the window's edge
    double target = threshold_current_per_square * device.width / device.length;
    points.v_t_cc = constant_current_threshold(transfer, target);
    points.centre = points.v_t_cc ? *points.v_t_cc : points.window_vgs;

    // Place the data's knee from V_T,cc, or from V_GS = 0 for a device that
    // already conducts the target current there
    double knee_threshold = points.v_t_cc ? *points.v_t_cc : 0.0;
    auto data_knee = [&](double v_gs) { return std::max(v_gs - knee_threshold, knee_floor_thermals * thermal); };

    // Take the transfer points in the window
    for (std::size_t k = lower; k < transfer.current.size(); ++k) {
        FitPoint point{transfer.voltage[k], sweeps.vdd, transfer.current[k]};
        (even(k) ? points.transfer : points.transfer_held).push_back(point);
    }

    // Choose the fitted levels
    if (sweeps.output.size() != sweeps.levels.size())
        throw Error(fmt::format("{}: {} output sweeps for {} levels", device.name, sweeps.output.size(),
                                sweeps.levels.size()));
    if (sweeps.levels.size() < fewest_output_levels)
        throw Error(fmt::format("{}: the window from {} V holds {} gate levels, too few to hold one out between each "
                                "pair of the {} fitted levels",
                                device.name, points.window_vgs, sweeps.levels.size(), fitted_levels));
    std::vector<bool> fitted_level = fitted_level_flags(sweeps.levels.size());

    // Split each output curve at the knee the data give, holding out the levels between whole
    for (std::size_t level = 0; level < sweeps.output.size(); ++level) {
        const Curve& curve = sweeps.output[level];
        double v_gs = sweeps.levels[level];
        double knee = data_knee(v_gs);
        for (std::size_t k = 1; k < curve.current.size(); ++k) {
            FitPoint point{v_gs, curve.voltage[k], curve.current[k]};
            if (!(point.current > 0))
                throw Error(fmt::format("{}: output current {} A at V_GS = {} V, V_DS = {} V is not positive",
                                        device.name, point.current, v_gs, point.v_ds));
            bool saturated = point.v_ds >= knee - 1e-9;
            bool fitted = fitted_level[level] && even(k);
            if (saturated)
                (fitted ? points.saturation : points.saturation_held).push_back(point);
            else
                (fitted ? points.below_knee : points.below_knee_held).push_back(point);
        }
    }

    // Check that each knee sweep starts at the data's knee, and split it
    if (sweeps.knee_output.size() != sweeps.knee_levels.size() || sweeps.knees.size() != sweeps.knee_levels.size())
        throw Error(fmt::format("{}: {} knee sweeps and {} knees for {} knee levels", device.name,
                                sweeps.knee_output.size(), sweeps.knees.size(), sweeps.knee_levels.size()));
    for (std::size_t level = 0; level < sweeps.knee_levels.size(); ++level) {
        double v_gs = sweeps.knee_levels[level];
        double knee = data_knee(v_gs);
        double start = sweeps.knees[level];
        if (start < std::min(knee, sweeps.vdd) - 1e-8 || start > knee + knee_resolution + 1e-8)
            throw Error(fmt::format("{}: the deck started the knee sweep at V_GS = {} V from {} V, but the data's knee "
                                    "lies at {:.6f} V",
                                    device.name, v_gs, start, knee));

        // Skip a level whose knee lies above the supply, where the deck sweeps V_DD alone
        if (knee > sweeps.vdd)
            continue;
        const Curve& curve = sweeps.knee_output[level];

        // Find the output level at the same gate voltage, if the knee sweep has one
        long output_level = std::lround((v_gs - sweeps.levels.front()) / sweeps.step);
        bool on_output_level = output_level >= 0 && output_level < static_cast<long>(sweeps.levels.size()) &&
                               std::fabs(sweeps.levels[output_level] - v_gs) < 1e-6;
        bool fitted = on_output_level && fitted_level[output_level];
        for (std::size_t k = 0; k < curve.current.size(); ++k) {
            FitPoint point{v_gs, curve.voltage[k], curve.current[k]};
            if (!(point.current > 0) || point.v_ds < start - 1e-6)
                throw Error(fmt::format("{}: knee sweep point at V_GS = {} V, V_DS = {} V carries {} A", device.name,
                                        v_gs, point.v_ds, point.current));
            (fitted && k == 0 ? points.knee : points.knee_held).push_back(point);
        }
    }

    // Find V_Dr where the junction conducts its share of I_D0
    const Curve& diode = sweeps.diode;
    std::size_t forward = diode.current.size();
    for (std::size_t k = 0; k < diode.current.size(); ++k) {
        if (std::fabs(diode.current[k]) >= diode_share * points.i_d0) {
            forward = k;
            break;
        }
    }
    if (forward == diode.current.size())
        throw Error(fmt::format("{}: the drain junction conducts less than {}% of I_D0 up to {} V of forward bias",
                                device.name, diode_share * 100, diode_stop));
    points.v_dr = diode.voltage[forward];
    if (std::fabs(points.v_dr - sweeps.forward) > sweeps.step / 2)
        throw Error(fmt::format("{}: the deck swept the reverse region to {} V, but V_Dr is {} V", device.name,
                                sweeps.forward, points.v_dr));
    if (forward == 0)
        throw Error(fmt::format("{}: the drain junction already conducts {}% of I_D0 with no forward bias",
                                device.name, diode_share * 100));

    // Take I_Dr at the end of the reverse sweep and hold out its odd points
    const Curve& reverse = sweeps.reverse;
    points.i_dr = -reverse.current.back();
    if (!(points.i_dr > 0))
        throw Error(fmt::format("{}: the reverse current at V_SD = {} V is {} A, not negative", device.name,
                                points.v_dr, reverse.current.back()));
    for (std::size_t k = 1; k < reverse.current.size(); ++k)
        if (!even(k))
            points.reverse_held.push_back({sweeps.vdd - reverse.voltage[k], -reverse.voltage[k], reverse.current[k]});

    if (points.transfer.empty() || points.saturation.empty() || points.below_knee.empty() ||
        points.transfer_held.empty() || points.saturation_held.empty() || points.below_knee_held.empty() ||
        points.reverse_held.empty() || points.knee_held.empty())
        throw Error(fmt::format("{}: the window holds too few points to fit ({} transfer, {} in saturation, {} below "
                                "the knee)",
                                device.name, points.transfer.size() + points.transfer_held.size(),
                                points.saturation.size() + points.saturation_held.size(),
                                points.below_knee.size() + points.below_knee_held.size()));
    return points;
}

double worst_error_pct(const AlphaPower& model, const std::vector<FitPoint>& points, FitPoint* worst) {
    if (points.empty())
        throw Error("no points to judge the fit on");
    double largest = -1;
    for (const auto& point : points) {
        if (point.current == 0 || !std::isfinite(point.current))
            throw Error(fmt::format("a point at V_GS = {} V, V_DS = {} V has current {} A", point.v_gs, point.v_ds,
                                    point.current));
        double error = std::fabs(model.current(point.v_gs, point.v_ds) / point.current - 1) * 100;
        if (!std::isfinite(error))
            throw Error(fmt::format("the model gives no finite current at V_GS = {} V, V_DS = {} V", point.v_gs,
                                    point.v_ds));
        if (error > largest) {
            largest = error;
            if (worst)
                *worst = point;
        }
    }
    return largest;
}

double held_out_sat_pct(const AlphaPower& model, const FitPoints& points, FitPoint* worst) {
    std::vector<FitPoint> held = points.transfer_held;
    held.insert(held.end(), points.saturation_held.begin(), points.saturation_held.end());
    held.insert(held.end(), points.knee_held.begin(), points.knee_held.end());
    return worst_error_pct(model, held, worst);
}

double fitted_sat_pct(const AlphaPower& model, const FitPoints& points, FitPoint* worst) {
    std::vector<FitPoint> fitted = points.transfer;
    fitted.insert(fitted.end(), points.saturation.begin(), points.saturation.end());
    fitted.insert(fitted.end(), points.knee.begin(), points.knee.end());
    return worst_error_pct(model, fitted, worst);
}

double saturation_pct(const AlphaPower& model, const FitPoints& points, FitPoint* worst, double* held_out_pct) {
    FitPoint held_worst, fitted_worst;
    double held = held_out_sat_pct(model, points, &held_worst);
    double fitted = fitted_sat_pct(model, points, &fitted_worst);
    if (worst)
        *worst = fitted > held ? fitted_worst : held_worst;
    if (held_out_pct)
        *held_out_pct = held;
    return std::max(held, fitted);
}

std::string outside_model(const AlphaPower& model, double search_low, double search_high, double sat_pct) {
    if (!(model.v_t > 0))
        return fmt::format("V_T of {:.4f} V is not above zero, so the fit lies outside the model", model.v_t);
    if (model.v_t - search_low < bound_tolerance || search_high - model.v_t < bound_tolerance)
        return fmt::format("V_T of {:.4f} V lies on a bound of its search ({:.4f} to {:.4f} V), so the fit lies "
                           "outside the model",
                           model.v_t, search_low, search_high);
    if (model.alpha < alpha_low || model.alpha > alpha_high)
        return fmt::format("alpha of {:.4f} lies outside {} to {}, so the fit lies outside the model", model.alpha,
                           alpha_low, alpha_high);
    if (model.v_d0 - v_d0_low < bound_tolerance || model.vdd - model.v_d0 < bound_tolerance)
        return fmt::format("V_D0 of {:.4f} V lies on a bound of its search ({} V to V_DD), so the fit lies outside "
                           "the model",
                           model.v_d0, v_d0_low);
    if (!(sat_pct <= sat_limit_pct))
        return fmt::format("the worst saturation point misses by {:.2f}%, beyond {}%", sat_pct, sat_limit_pct);
    return "";
}

FitResult fit_device(const DeviceSweeps& sweeps, const Device& device, double temp) {
    FitResult result;
    AlphaPower base;
    base.vdd = sweeps.vdd;
    base.thermal = thermal_voltage(temp);
    result.points = select_points(sweeps, device, base.thermal);
    const FitPoints& points = result.points;

    // Bound the search around the centre. A device with no V_T,cc has it
    // below V_GS = 0, so its search reaches down from there.
    result.search_low = (points.v_t_cc ? *points.v_t_cc : 0.0) - search_half_width;
    result.search_high = points.centre + search_half_width;
    Bounds bounds;
    bounds.low << result.search_low, search_alpha_low, -60, 0, 0, slope_low;
    bounds.high << result.search_high, search_alpha_high, 10, lambda_high, grading_high, slope_high;

    // Start V_D0 at half the supply, then alternate the joint fit and V_D0,
    // first on squares and then on the eighth-power norm. Each squares round
    // starts from the grid of V_T and alpha as well as from the last best,
    // because the first round's V_D0 can lead it into a minimum that the
    // refitted V_D0 no longer favours.
    base.v_d0 = sweeps.vdd / 2;
    auto grid_start = [&](double v_t, double alpha) {
        AlphaPower guess = base;
        guess.v_t = v_t;
        guess.alpha = alpha;
        guess.slope = 1.5;
        double gain = points.i_d0 / std::pow(guess.overdrive(sweeps.vdd), alpha);
        Vector p;
        p << v_t, alpha, std::log(gain), 0.1, 0.5, 1.5;
        return p;
    };
    Vector best = Vector::Zero();
    for (int round = 0; round < joint_rounds; ++round) {
        // Take V_D0 from the below-knee points once a fit exists
        if (round > 0)
            base.v_d0 = fit_knee(model_of(best, base), points.below_knee);

        // Gather the starts
        std::vector<Vector> starts;
        if (round > 0)
            starts.push_back(best);
        if (round < squares_rounds)
            for (double offset : {-0.1, 0.05, 0.2, 0.35})
                for (double alpha : {1.2, 1.7})
                    starts.push_back(grid_start(points.centre + offset, alpha));

        // Keep the start that ends lowest
        double best_cost = std::numeric_limits<double>::infinity();
        Vector round_best = best;
        for (const auto& start : starts) {
            double cost = 0;
            Vector fitted = least_squares(start, base, points, bounds, round >= squares_rounds, cost);
            if (cost < best_cost) {
                best_cost = cost;
                round_best = fitted;
            }
        }
        if (!std::isfinite(best_cost))
            throw Error(fmt::format("{}: no start of the joint fit gives a finite error", device.name));
        best = round_best;
    }

    // Take K_r from the reverse sweep
    result.model = model_of(best, base);
    result.model.k_r = result.model.reverse_gain(points.i_dr, points.v_dr);

    // Judge the saturation points, held out and fitted
    result.sat_pct = saturation_pct(result.model, points, &result.worst_saturation, &result.held_out_pct);
    result.triode_pct = worst_error_pct(result.model, points.below_knee_held);
    result.reverse_pct = worst_error_pct(result.model, points.reverse_held);
    result.reason = outside_model(result.model, result.search_low, result.search_high, result.sat_pct);
    result.written = result.reason.empty();
    return result;
}

}  // namespace jetrim
