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
    static Rules load(const std::string& json_path, const std::string& maximal_path);

    long nm(const std::string& name) const;
    long area_nm2(const std::string& name) const;
    long grid_nm() const { return grid_; }

private:
    std::map<std::string, double> values_;
    std::string json_path_;
    long grid_ = 0;
};

long to_nm(double um, long grid_nm, const std::string& what);

}  // namespace onset
