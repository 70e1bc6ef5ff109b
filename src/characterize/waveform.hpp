// Driver waveform
#pragma once

#include "characterize/thresholds.hpp"
#include "kit/corner.hpp"

#include <string>
#include <vector>

namespace jetrim {

// One edge of a normalized driver waveform. Row k holds the times (s) at
// which an edge made for slews[k] reaches each share of its swing. Shares
// rise strictly from 0 to 1 and each row's times rise strictly from 0. A
// falling edge counts its share from the supply down, as signoff reads it.
struct WaveformEdge {
    std::vector<double> slews;
    std::vector<double> shares;
    std::vector<std::vector<double>> times;
};

// A library's driver waveform, one table per input edge. The edges are
// written as NAME_rise and NAME_fall. The corner holds the conditions the
// waveform was measured at, and its name is empty for a waveform read from a
// library.
struct DriverWaveform {
    std::string name;
    Corner corner;
    WaveformEdge rise;
    WaveformEdge fall;
    std::vector<std::string> comments;
};

// One input edge as a deck drives it: times from the start of the edge (s)
// and the share of the swing reached at each.
struct InputEdge {
    std::vector<double> times;
    std::vector<double> shares;
    int row = -1;  // the waveform row it was scaled from, -1 for a ramp
    double span() const { return times.empty() ? 0.0 : times.back(); }
};

// The shares of its swing at which an edge crosses its lower slew, delay
// and upper slew thresholds. A falling edge counts its share from the supply
// down, so it reaches the lower voltage threshold late in its swing.
struct EdgeMarks {
    double lower = 0, middle = 0, upper = 0;
};
EdgeMarks edge_marks(bool rising, const Thresholds& thresholds);

// A straight edge that crosses its slew thresholds slew * derate apart.
InputEdge ramp_edge(bool rising, double slew, const Thresholds& thresholds);

// The edge of a measured waveform for an input slew. It takes the row whose
// slew lies nearest (the lower one on a tie) and scales its time so that it
// crosses its slew thresholds slew * derate apart, which is how signoff
// drives a slew between rows.
InputEdge waveform_edge(const WaveformEdge& edge, bool rising, double slew, const Thresholds& thresholds);

// The edge that drives a deck: a straight ramp when there is no waveform.
InputEdge input_edge(const DriverWaveform* waveform, bool rising, double slew, const Thresholds& thresholds);

// The time from the start of an edge to its crossing of a share of the swing.
double share_time(const InputEdge& edge, double share);

// Fail unless every row has one time per share, slews increase, shares rise
// from 0 to 1 and each row's times rise strictly from 0.
void check_waveform(const DriverWaveform& waveform, const std::string& where);

// Read and write a waveform file. Times and slews are in seconds. A file
// carries its corner's name and conditions, and one without them, or whose
// name does not state its conditions exactly, fails.
void write_waveform_file(const std::string& path, const DriverWaveform& waveform);
DriverWaveform read_waveform_file(const std::string& path);

// Fail unless a waveform was measured at the corner: its name, process,
// supply, temperature and bias. path names the waveform's file.
void check_waveform_corner(const DriverWaveform& waveform, const Corner& corner, const std::string& path);

}  // namespace jetrim
