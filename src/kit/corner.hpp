// Corner records
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace jetrim {

// One corner as every command sees it: the kit's process section, the
// supply, the temperature and the n-well bias above the supply.
struct Corner {
    std::string name;
    std::string process = "tt";
    double vdd = 0;
    double temp = 25;
    double rbb = 0;

    // Say whether the temperature lies outside the kit's -40 to 125 C.
    bool extrapolated() const;
};

// What the command line gave.
struct CornerRequest {
    std::optional<std::string> name;
    std::optional<double> vdd;
    std::optional<double> temp;
    std::optional<std::string> process;
    std::optional<double> rbb;
};

// Build a corner name in the kit's form (tt_025C_1v20, _vpb1v50 when biased).
std::string corner_name(const std::string& process, double vdd, double temp, double rbb);

// Read a name in the kit's form into its record, or none when the name is
// not written exactly as corner_name would write it.
std::optional<Corner> corner_of_name(const std::string& name);

// Fail unless the record's name is in the kit's form and states its process,
// supply, temperature and bias exactly. where names the record's source.
void check_name_holds(const Corner& corner, const std::string& where);

// Say whether a name stands in the corner table.
bool in_corner_table(const std::string& name, const std::vector<Corner>& table);

// Read the [[corner]] tables of a limits file.
std::vector<Corner> read_corner_table(const std::string& path);

// Resolve the request to one record. A name is looked up in the corner table,
// and a name outside it must be in the kit's form and agree with the given
// values. A supply, temperature or bias that a name would round is refused,
// so that two conditions never share a name. Under signoff, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_RBB
// (given in environment) must agree with the record.
Corner resolve_corner(const CornerRequest& request, const std::vector<Corner>& table,
                      const std::map<std::string, std::string>& environment);

// Read the SIGNOFF_* variables of the process environment.
std::map<std::string, std::string> signoff_environment();

}  // namespace jetrim
