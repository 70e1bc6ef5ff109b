// Fitted devices
#pragma once

#include <string>
#include <vector>

namespace jetrim {

// A device of the fit at the size it is fitted, in um. A PMOS has polarity -1.
struct Device {
    std::string name;
    std::string model;
    int polarity = 1;
    double width = 0;
    double length = 0;
};

// The five 1.8 V devices, hd sizes first.
const std::vector<Device>& fit_devices();

// Look a device up by its short or full name, failing on an unknown one.
const Device& find_device(const std::string& name);

// Drain junction area in um2 and perimeter in um, as the kit's extraction
// gives a single finger with its own contact.
double junction_area(const Device& device);
double junction_perimeter(const Device& device);

// A pair of devices in an inverter, with the finger count of each.
struct Flavour {
    std::string name;
    std::string nmos;
    std::string pmos;
    int nmos_fingers = 1;
    int pmos_fingers = 1;
    std::string cell;       // the transistor inverter's subcircuit
    bool library_cell = false;
};

// The hd, svt and lvt inverters.
const std::vector<Flavour>& flavours();

}  // namespace jetrim
