// Cell names and constraint tables of a written Liberty file.
#pragma once

#include "liberty/table.hpp"

#include <set>
#include <string>

namespace headtail {

// Every "cell (NAME)" group of the file; a file without one is refused.
std::set<std::string> liberty_cells(const std::string& path);

// One constraint table of a cell's pin, for example the rise_constraint of the setup_rising timing
// group of pin D against CLK. Rows are the constrained pin's transition and columns the related
// pin's, as the table's template must name them, and indexes and values are in seconds. A missing or
// doubled group, or a table that does not match its indexes, is refused.
Table2D read_constraint_table(const std::string& path, const std::string& cell, const std::string& pin,
                              const std::string& related_pin, const std::string& timing_type,
                              const std::string& table);

}  // namespace headtail
