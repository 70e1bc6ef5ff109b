// Fit output
#pragma once

#include "fit/device.hpp"
#include "fit/fit.hpp"
#include "fit/model.hpp"
#include "kit/corner.hpp"

#include <optional>
#include <string>
#include <vector>

namespace jetrim {

// One row of DEVICE.csv: a device at a corner, written or left out with its error.
struct FitRecord {
    Corner corner;
    std::string device;
    double width = 0;
    double length = 0;
    bool written = false;
    std::string reason;
    AlphaPower model;                  // only when written
    double i_d0 = 0;
    std::optional<double> v_t_cc;
    double window_vgs = 0;
    double window_current = 0;
    double v_dr = 0;
    double i_dr = 0;
    double sat_pct = 0;
    double triode_pct = 0;
    double reverse_pct = 0;
};

FitRecord record_of(const FitResult& result, const Corner& corner, const Device& device);

// The CSV's columns, in order.
const std::vector<std::string>& fit_columns();

// The whole file: comment lines, the header and one row per record.
std::string fit_file_text(const std::vector<FitRecord>& records, const std::vector<std::string>& comments);

// Read a fit file, failing on a missing file, a missing or unknown column, a
// garbled number or a written row without its constants.
std::vector<FitRecord> read_fit_file(const std::string& path);

// The record of one corner in a fit file, failing when there is none.
FitRecord find_record(const std::vector<FitRecord>& records, const std::string& corner, const std::string& path);

// The playback subcircuit jetrim_DEVICE (ports d g s b): one B-source carries
// the four-region current of the written constants.
std::string playback_subcircuit(const FitRecord& record, int polarity);

// The points of a fit with the model's current at each, for plots: one row
// per point with its group (transfer, saturation, below_knee, knee, reverse)
// and whether it was held out.
std::string points_file_text(const FitResult& result, const std::string& device, const std::string& corner);
std::string points_file(const std::string& folder, const std::string& device, const std::string& corner);

// Subcircuit name and file name of a device at a corner
std::string playback_name(const std::string& device);
std::string playback_file(const std::string& folder, const std::string& device, const std::string& corner);

}  // namespace jetrim
