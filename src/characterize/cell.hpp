// Reads the cell descriptions under cells/.
#pragma once

#include "model/cell.hpp"

#include <string>

namespace headtail {

CellDescription read_cell(const std::string& path);

}  // namespace headtail
