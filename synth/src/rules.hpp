// -----------------------------------------------------------------------------
// rules.hpp   Kit rule values read from the DRC deck
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>

namespace onset {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Rule values in nanometres, or square nanometres for areas.
class Rules {
public:
    static Rules load(const std::string& json_path, const std::string& maximal_path,
                      const std::string& devices_path);

    long nm(const std::string& name) const;
    long area_nm2(const std::string& name) const;
    long grid_nm() const { return grid_; }
    // least width of an sg13_hv_nmos ('n') or sg13_hv_pmos ('p')
    long device_min_width(char type) const { return type == 'n' ? min_width_n_ : min_width_p_; }

private:
    std::map<std::string, double> values_;
    std::string json_path_;
    long grid_ = 0;
    long min_width_n_ = 0;
    long min_width_p_ = 0;
};

long to_nm(double um, long grid_nm, const std::string& what);

}  // namespace onset
