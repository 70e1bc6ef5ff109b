// Fit output

#include "fit/writer.hpp"

#include "kit/error.hpp"
#include "kit/text.hpp"
#include "math/sweep.hpp"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <map>
#include <sstream>
#include <tuple>

namespace fs = std::filesystem;

namespace jetrim {

namespace {

std::string number(double value) { return fmt::format("{:.10g}", value); }

// Split one CSV line; the reason column is quoted when it holds a comma
std::vector<std::string> split_row(const std::string& line) {
    std::vector<std::string> fields;
    std::string field;
    bool quoted = false;
    for (std::size_t k = 0; k < line.size(); ++k) {
        char c = line[k];
        if (quoted) {
            if (c == '"' && k + 1 < line.size() && line[k + 1] == '"') {
                field += '"';
                ++k;
            } else if (c == '"') {
                quoted = false;
            } else {
                field += c;
            }
        } else if (c == '"') {
            quoted = true;
        } else if (c == ',') {
            fields.push_back(field);
            field.clear();
        } else {
            field += c;
        }
    }
    fields.push_back(field);
    return fields;
}

std::string quote(const std::string& text) {
    if (text.find_first_of(",\"") == std::string::npos)
        return text;
    std::string quoted = "\"";
    for (char c : text)
        quoted += c == '"' ? std::string("\"\"") : std::string(1, c);
    return quoted + "\"";
}

}  // namespace

FitRecord record_of(const FitResult& result, const Corner& corner, const Device& device) {
    FitRecord record;
    record.corner = corner;
    record.device = device.name;
    record.width = device.width;
    record.length = device.length;
    record.written = result.written;
    record.reason = result.reason;
    record.model = result.model;
    record.i_d0 = result.points.i_d0;
    record.v_t_cc = result.points.v_t_cc;
    record.window_vgs = result.points.window_vgs;
    record.window_current = result.points.window_current;
    record.v_dr = result.points.v_dr;
    record.i_dr = result.points.i_dr;
    record.sat_pct = result.sat_pct;
    record.triode_pct = result.triode_pct;
    record.reverse_pct = result.reverse_pct;
    return record;
}

const std::vector<std::string>& fit_columns() {
    static const std::vector<std::string> columns = {
        "corner", "process", "vdd", "temp", "rbb", "device", "w_um", "l_um", "written", "reason",
        "k_t", "k_s", "k_r", "alpha", "v_t", "v_d0", "lambda", "grading", "slope", "paper_k_s",
        "i_d0", "v_t_cc", "window_vgs", "window_current", "v_dr", "i_dr", "sat_pct", "triode_pct", "reverse_pct",
    };
    return columns;
}

std::string fit_file_text(const std::vector<FitRecord>& records, const std::vector<std::string>& comments) {
    std::string text;
    for (const auto& comment : comments)
        text += "# " + comment + "\n";
    std::string header;
    for (const auto& column : fit_columns())
        header += (header.empty() ? "" : ",") + column;
    text += header + "\n";

    for (const auto& record : records) {
        const AlphaPower& m = record.model;
        std::vector<std::string> fields = {
            record.corner.name, record.corner.process, number(record.corner.vdd), number(record.corner.temp),
            number(record.corner.rbb), record.device, number(record.width), number(record.length),
            record.written ? "yes" : "no", quote(record.reason)};

        // Refuse a value that is not a number, naming its column
        auto finite = [&](double value) {
            if (!std::isfinite(value))
                throw Error(fmt::format("{} at {}: column {} would be written as {}", record.device,
                                        record.corner.name, fit_columns()[fields.size()], value));
            return number(value);
        };

        // Write the constants only for a written device. The paper's K_s has
        // no value when V_T lies at or above V_DD, where its form carries no
        // current, so that field is left empty.
        if (record.written) {
            for (double value : {m.k_t(), m.k_s, m.k_r, m.alpha, m.v_t, m.v_d0, m.lambda, m.grading, m.slope})
                fields.push_back(finite(value));
            fields.push_back(m.vdd > m.v_t ? finite(paper_k_s(record.i_d0, m.vdd, m.v_t, m.alpha)) : "");
        } else {
            fields.insert(fields.end(), 10, "");
        }
        fields.push_back(finite(record.i_d0));
        fields.push_back(record.v_t_cc ? finite(*record.v_t_cc) : "");
        for (double value : {record.window_vgs, record.window_current, record.v_dr, record.i_dr, record.sat_pct,
                             record.triode_pct, record.reverse_pct})
            fields.push_back(finite(value));

        std::string row;
        for (std::size_t k = 0; k < fields.size(); ++k)
            row += (k ? "," : "") + fields[k];
        text += row + "\n";
    }
    return text;
}

std::vector<FitRecord> read_fit_file(const std::string& path) {
    if (!fs::exists(path))
        throw Error(fmt::format("fit file {} not found", path));
    std::istringstream stream(read_text(path));
    std::string line;
    int line_number = 0;
    std::vector<std::string> header;
    std::vector<FitRecord> records;
    while (std::getline(stream, line)) {
        ++line_number;
        if (line.empty() || line[0] == '#')
            continue;
        auto fields = split_row(line);

        // Check the header against the columns
        if (header.empty()) {
            header = fields;
            if (header != fit_columns())
                throw Error(fmt::format("{}:{}: the header does not hold the fit's columns in order", path, line_number));
            continue;
        }
        if (fields.size() != header.size())
            throw Error(fmt::format("{}:{}: {} fields, not {}", path, line_number, fields.size(), header.size()));
        std::map<std::string, std::string> row;
        for (std::size_t k = 0; k < header.size(); ++k)
            row[header[k]] = fields[k];

        auto value = [&](const std::string& column) {
            return parse_number(row[column], fmt::format("{}:{}: column {}", path, line_number, column));
        };

        FitRecord record;
        record.corner.name = row["corner"];
        record.corner.process = row["process"];
        record.corner.vdd = value("vdd");
        record.corner.temp = value("temp");
        record.corner.rbb = value("rbb");
        record.device = row["device"];
        record.width = value("w_um");
        record.length = value("l_um");
        if (row["written"] != "yes" && row["written"] != "no")
            throw Error(fmt::format("{}:{}: column written: '{}' is neither yes nor no", path, line_number, row["written"]));
        record.written = row["written"] == "yes";
        record.reason = row["reason"];
        if (!record.written && record.reason.empty())
            throw Error(fmt::format("{}:{}: a row that is not written gives no reason", path, line_number));

        // Read the constants of a written row
        if (record.written) {
            AlphaPower& m = record.model;
            m.vdd = record.corner.vdd;
            m.thermal = thermal_voltage(record.corner.temp);
            m.k_s = value("k_s");
            m.k_r = value("k_r");
            m.alpha = value("alpha");
            m.v_t = value("v_t");
            m.v_d0 = value("v_d0");
            m.lambda = value("lambda");
            m.grading = value("grading");
            m.slope = value("slope");
            value("k_t");
            if (m.vdd > m.v_t || !row["paper_k_s"].empty())
                value("paper_k_s");
        }
        record.i_d0 = value("i_d0");
        if (!row["v_t_cc"].empty())
            record.v_t_cc = value("v_t_cc");
        record.window_vgs = value("window_vgs");
        record.window_current = value("window_current");
        record.v_dr = value("v_dr");
        record.i_dr = value("i_dr");
        record.sat_pct = value("sat_pct");
        record.triode_pct = value("triode_pct");
        record.reverse_pct = value("reverse_pct");
        records.push_back(record);
    }
    if (header.empty())
        throw Error(fmt::format("{}: no header line", path));
    return records;
}

FitRecord find_record(const std::vector<FitRecord>& records, const std::string& corner, const std::string& path) {
    for (const auto& record : records)
        if (record.corner.name == corner)
            return record;
    throw Error(fmt::format("{}: no row for corner {}", path, corner));
}

std::string points_file_text(const FitResult& result, const std::string& device, const std::string& corner) {
    std::string text = fmt::format("# Points of the {} fit at {}, generated by jetrim fit\n", device, corner);
    text += "group,held_out,v_gs,v_ds,current,model\n";
    const FitPoints& points = result.points;
    std::vector<std::tuple<std::string, bool, const std::vector<FitPoint>*>> groups = {
        {"transfer", false, &points.transfer},         {"transfer", true, &points.transfer_held},
        {"saturation", false, &points.saturation},     {"saturation", true, &points.saturation_held},
        {"below_knee", false, &points.below_knee},     {"below_knee", true, &points.below_knee_held},
        {"knee", false, &points.knee},                {"knee", true, &points.knee_held},
        {"reverse", true, &points.reverse_held},
    };
    for (const auto& [group, held_out, list] : groups)
        for (const auto& point : *list)
            text += fmt::format("{},{},{},{},{},{}\n", group, held_out ? "yes" : "no", number(point.v_gs),
                                number(point.v_ds), number(point.current),
                                number(result.model.current(point.v_gs, point.v_ds)));
    return text;
}

std::string points_file(const std::string& folder, const std::string& device, const std::string& corner) {
    return fmt::format("{}/{}_{}_points.csv", folder, device, corner);
}

std::string playback_name(const std::string& device) { return "jetrim_" + device; }

std::string playback_file(const std::string& folder, const std::string& device, const std::string& corner) {
    return fmt::format("{}/{}_{}.sp", folder, device, corner);
}

std::string playback_subcircuit(const FitRecord& record, int polarity) {
    if (!record.written)
        throw Error(fmt::format("{} at {} is not written, so it has no playback subcircuit", record.device,
                                record.corner.name));
    const AlphaPower& m = record.model;
    std::string scale = number(m.slope * m.thermal);
    std::string name = playback_name(record.device);
    std::string overdrive = "overdrive_" + record.device;

    // Take the device's own sense from the polarity
    std::string v_gs = polarity > 0 ? "v(g,s)" : "v(s,g)";
    std::string v_ds = polarity > 0 ? "v(d,s)" : "v(s,d)";
    std::string v_gd = polarity > 0 ? "v(g,d)" : "v(d,g)";
    std::string from = polarity > 0 ? "d" : "s";
    std::string to = polarity > 0 ? "s" : "d";

    std::string text;
    text += fmt::format("* Playback of {} at {}, generated by jetrim fit\n", record.device, record.corner.name);
    text += fmt::format("* W = {} um, L = {} um, V_DD = {} V, {} C\n", number(record.width), number(record.length),
                        number(record.corner.vdd), number(record.corner.temp));
    text += fmt::format(".subckt {} d g s b\n", name);

    // The smooth overdrive, with exp(x) below x = -15 where 1 + exp(x) rounds to 1
    text += fmt::format(".func {}(v) {{{} * ((v - {}) / {} > 0 ? (v - {}) / {} + ln(1 + exp(-(v - {}) / {})) : "
                        "((v - {}) / {} < -15 ? exp((v - {}) / {}) : ln(1 + exp((v - {}) / {}))))}}\n",
                        overdrive, scale, number(m.v_t), scale, number(m.v_t), scale, number(m.v_t), scale,
                        number(m.v_t), scale, number(m.v_t), scale, number(m.v_t), scale);
    std::string ov_gs = fmt::format("{}({})", overdrive, v_gs);
    std::string ov_gd = fmt::format("{}({})", overdrive, v_gd);
    std::string ov_dd = number(m.overdrive(m.vdd));
    std::string knee = fmt::format("{} * pow({} / {}, {})", number(m.v_d0), ov_gs, ov_dd, number(m.alpha / 2));
    std::string lambda = fmt::format("{} * pow({} / {}, {})", number(m.lambda), ov_dd, ov_gs, number(m.grading));
    std::string triode = fmt::format("{} * pow({}, {}) * {}", number(m.k_t()), ov_gs, number(m.alpha / 2), v_ds);
    std::string saturation = fmt::format("{} * pow({}, {}) * (1 + {} * ({} - {}))", number(m.k_s), ov_gs,
                                         number(m.alpha), lambda, v_ds, knee);
    std::string reverse = fmt::format("{} * pow({}, {}) * {}", number(m.k_r), ov_gd, number(m.alpha / 2), v_ds);
    text += fmt::format("bchannel {} {} i = {{{} < 0 ? {} : ({} < {} ? {} : {})}}\n", from, to, v_ds, reverse, v_ds,
                        knee, triode, saturation);
    text += fmt::format(".ends {}\n", name);
    return text;
}

}  // namespace jetrim
