// Process kit access
#pragma once

#include "kit/corner.hpp"

#include <map>
#include <string>
#include <vector>

namespace jetrim {

// The rails of a corner. Every deck takes VPWR, VGND, VPB and VNB from here.
struct Supplies {
    double vpwr = 0;
    double vgnd = 0;
    double vpb = 0;
    double vnb = 0;
};

Supplies supply_set(const Corner& corner);

// Add the rails to a template's values as vpwr, vgnd, vpb and vnb.
void add_supplies(std::map<std::string, std::string>& values, const Corner& corner);

// A shipped Liberty corner of the standard-cell library.
struct ShippedCorner {
    std::string name;
    std::string file;
    double process = 0;
    double voltage = 0;
    double temperature = 0;
};

// Refuse a cell named more than once, short and full names counting as one.
// given holds the names as written and full the kit's names in the same order.
void check_distinct_cells(const std::vector<std::string>& given, const std::vector<std::string>& full);

class Kit {
public:
    // Open the kit at root (sky130A), failing when it lacks the combined models.
    explicit Kit(std::string root);

    // Default root: $PDK_ROOT/sky130A.
    static std::string default_root();

    const std::string& root() const { return root_; }
    std::string combined_library() const;
    std::string library_folder() const;
    std::string shipped_liberty(const std::string& corner_name) const;

    // Write the .lib PROCESS section as direct includes, then the corner.
    std::string model_header(const Corner& corner) const;

    // Map a short name (clkinv_2) to the kit's full name, failing if unknown.
    std::string full_cell_name(const std::string& name) const;

    // The cell's area from the kit's LEF, in square microns.
    double cell_area(const std::string& full_name) const;

    // The signal pins of a cell from the kit's LEF, in LEF order.
    std::vector<std::string> input_pins(const std::string& full_name) const;
    std::vector<std::string> output_pins(const std::string& full_name) const;

    // The shipped corners, read from each file's operating_conditions, once
    // each. Where files share a corner the plain one is named.
    std::vector<ShippedCorner> shipped_corners() const;

private:
    struct Macro {
        double width = 0;
        double height = 0;
        std::vector<std::string> inputs;
        std::vector<std::string> outputs;
    };
    std::string root_;
    mutable std::map<std::string, Macro> macros_;
    void read_lef() const;
    const Macro& macro(const std::string& full_name) const;
};

// The library prefix of short cell names.
inline const char* library_prefix = "sky130_fd_sc_hd__";

// Lines of the model header after the process section.
std::string corner_lines(const Corner& corner);

}  // namespace jetrim
