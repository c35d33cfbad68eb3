// Reads the cell descriptions under cells/.
#pragma once

#include "plan/cell.hpp"

#include <string>

namespace headtail {

CellDescription read_cell(const std::string& path);

}  // namespace headtail
