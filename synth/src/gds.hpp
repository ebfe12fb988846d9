// -----------------------------------------------------------------------------
// gds.hpp   GDSII stream writer
// -----------------------------------------------------------------------------
#pragma once

#include <string>

#include "layout.hpp"

namespace onset {

// One structure, database unit 1 nm, user unit 1 um.
void write_gds(const CellLayout& layout, const std::string& path);

}  // namespace onset
