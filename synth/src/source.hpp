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
    int fingers = 0;  // 0: as few as fit the band
    std::string parent;  // the device a finger was folded from
    int stage = -1;      // index of the stage that made it; -1 for an explicit device
};

struct CellSource {
    std::string path;
    std::string name;
    std::string kind;  // "logic", "tap" or "fill"
    std::vector<std::string> pins;
    std::vector<Device> devices;
    // gate nets of the fingers of each row from left to right, where the
    // layout source gives the order; empty where the solver chooses it
    std::vector<std::string> order_n, order_p;
    int start_sites = 0;  // first width checked, where the layout source gives one; a fill's width
    std::vector<std::string> metal2;  // nets that may take a Metal2 bridge
    std::vector<std::string> inner;   // nets whose diffusion contacts may sit towards the other row
    std::vector<std::string> one_diffusion;  // nets held to one diffusion in each row
    unsigned long rlimit = 0;  // the cell's own budget; 0 for the default

    static CellSource load(const std::string& path, const Rules& rules);

    // the cell with every device wider than its band, or given a finger
    // count, split into equal fingers on the same nets
    CellSource folded(long band_n, long band_p, long grid) const;
};

// Series-parallel network of one stage: '&' is series, '|' is parallel, and a
// series operand listed first sits nearest the supply.
std::vector<Device> expand_network(const std::string& expression, char type, const std::string& supply,
                                   const std::string& output, long width, long length,
                                   const std::string& prefix, int& counter);

}  // namespace onset
