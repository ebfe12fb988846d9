// -----------------------------------------------------------------------------
// source.hpp   Layout source of one cell
// -----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "rules.hpp"

namespace onset {

struct Device {
    std::string name;
    char type = 'n';  // 'n' sg13_hv_nmos, 'p' sg13_hv_pmos
    std::string gate;
    std::string source;
    std::string drain;
    long width = 0;   // nm
    long length = 0;  // nm
};

struct CellSource {
    std::string path;
    std::string name;
    std::string kind;  // "logic" or "tap"
    std::vector<std::string> pins;
    std::vector<Device> devices;

    static CellSource load(const std::string& path, const Rules& rules);
};

// Series-parallel network of one stage: '&' is series, '|' is parallel, and a
// series operand listed first sits nearest the supply.
std::vector<Device> expand_network(const std::string& expression, char type, const std::string& supply,
                                   const std::string& output, long width, long length,
                                   const std::string& prefix, int& counter);

}  // namespace onset
