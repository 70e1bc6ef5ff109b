// Fit hand check

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

const char* corner = "tt_025C_1v80";
const double window_bound = 0.10;
const double gain_bound = 1e-6;

// Split one CSV line, keeping a quoted field's commas
std::vector<std::string> fields_of(const std::string& line) {
    std::vector<std::string> fields(1);
    bool quoted = false;
    for (char c : line) {
        if (c == '"')
            quoted = !quoted;
        else if (c == ',' && !quoted)
            fields.emplace_back();
        else
            fields.back() += c;
    }
    return fields;
}

// Read the row of one corner by column name, failing on anything missing
std::map<std::string, std::string> corner_row(const std::string& path) {
    std::ifstream file(path);
    std::vector<std::string> header;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::vector<std::string> fields = fields_of(line);
        if (header.empty()) {
            header = fields;
            continue;
        }
        if (fields.size() != header.size())
            throw std::runtime_error(path + ": a row of " + std::to_string(fields.size()) + " fields under a header of " +
                                     std::to_string(header.size()));
        if (fields[0] != corner)
            continue;
        std::map<std::string, std::string> row;
        for (std::size_t k = 0; k < header.size(); ++k)
            row[header[k]] = fields[k];
        return row;
    }
    throw std::runtime_error(path + ": no row for " + corner);
}

double number(const std::map<std::string, std::string>& row, const std::string& column) {
    auto found = row.find(column);
    if (found == row.end())
        throw std::runtime_error("no column " + column);
    std::size_t used = 0;
    double value = std::stod(found->second, &used);
    if (used != found->second.size())
        throw std::runtime_error("column " + column + ": '" + found->second + "' is not a number");
    return value;
}

// The smooth overdrive, written out from its definition
double overdrive(double v_gs, double v_t, double scale) {
    double x = (v_gs - v_t) / scale;
    return x > 0 ? scale * (x + std::log1p(std::exp(-x))) : scale * std::log1p(std::exp(x));
}

void check_device(const std::string& device) {
    std::string path = std::string("build/fit/") + corner + "/" + device + ".csv";
    ASSERT_TRUE(fs::is_regular_file(path)) << "fit file " << path << " not found. Run jetrim fit --device " << device
                                           << " --corner " << corner << " --out build/fit/" << corner
                                           << " to write it.";
    std::map<std::string, std::string> row = corner_row(path);
    if (row.at("written") != "yes") {
        ASSERT_EQ(row.at("written"), "no") << path;
        std::cout << device << ": left out at " << corner << ", because " << row.at("reason")
                  << ", so it has no constants to check\n";
        return;
    }

    // Read the written constants
    double vdd = number(row, "vdd"), temp = number(row, "temp");
    double k_s = number(row, "k_s"), k_t = number(row, "k_t"), alpha = number(row, "alpha");
    double v_t = number(row, "v_t"), v_d0 = number(row, "v_d0"), lambda = number(row, "lambda");
    double grading = number(row, "grading"), slope = number(row, "slope");
    double window_vgs = number(row, "window_vgs"), window_current = number(row, "window_current");

    // Evaluate the saturation current at the window's lower edge by hand
    double thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19;
    double scale = slope * thermal;
    double overdrive_dd = overdrive(vdd, v_t, scale);
    double overdrive_gs = overdrive(window_vgs, v_t, scale);
    double knee = v_d0 * std::pow(overdrive_gs / overdrive_dd, alpha / 2);
    ASSERT_GE(vdd, knee) << device << ": the window's edge at V_DS = V_DD lies below the knee";
    double graded = lambda * std::pow(overdrive_dd / overdrive_gs, grading);
    double current = k_s * std::pow(overdrive_gs, alpha) * (1 + graded * (vdd - knee));
    double error = current / window_current - 1;
    EXPECT_LT(std::fabs(error), window_bound)
        << device << ": by hand " << current << " A, swept " << window_current << " A at V_GS " << window_vgs << " V";

    // Check K_t against continuity at the knee
    double expected_k_t = k_s * std::pow(overdrive_dd, alpha / 2) / v_d0;
    EXPECT_LT(std::fabs(k_t / expected_k_t - 1), gain_bound) << device << ": K_t " << k_t << ", by hand " << expected_k_t;
    std::cout << device << " at " << corner << ": at V_GS " << window_vgs << " V, V_DS " << vdd << " V by hand "
              << current << " A, swept " << window_current << " A (" << error * 100 << "%); K_t " << k_t
              << ", by hand " << expected_k_t << "\n";
}

}  // namespace

TEST(FitHandCheck, Nfet01v8) {
    SCOPED_TRACE("nfet_01v8: the written constants give the swept current at the window's edge within 10%");
    check_device("nfet_01v8");
}

TEST(FitHandCheck, Pfet01v8Hvt) {
    SCOPED_TRACE("pfet_01v8_hvt: the written constants give the swept current at the window's edge within 10%");
    check_device("pfet_01v8_hvt");
}

TEST(FitHandCheck, Pfet01v8) {
    SCOPED_TRACE("pfet_01v8: the written constants give the swept current at the window's edge within 10%");
    check_device("pfet_01v8");
}

TEST(FitHandCheck, Nfet01v8Lvt) {
    SCOPED_TRACE("nfet_01v8_lvt: the written constants give the swept current at the window's edge within 10%");
    check_device("nfet_01v8_lvt");
}

TEST(FitHandCheck, Pfet01v8Lvt) {
    SCOPED_TRACE("pfet_01v8_lvt: the written constants give the swept current at the window's edge within 10%");
    check_device("pfet_01v8_lvt");
}
