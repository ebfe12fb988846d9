// -----------------------------------------------------------------------------
// lef.hpp   LEF abstracts, site and track script
// -----------------------------------------------------------------------------
#pragma once

#include <string>

#include "layout.hpp"

namespace onset {

void write_lef(const CellLayout& layout, const Row& row, const std::string& path);
void write_site_lef(const Row& row, const std::string& path);
void write_tracks(const Row& row, const std::string& path);

}  // namespace onset
