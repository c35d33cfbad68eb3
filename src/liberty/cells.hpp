// Cell names of a written Liberty file.
#pragma once

#include <set>
#include <string>

namespace headtail {

// Every "cell (NAME)" group of the file; a file without one is refused.
std::set<std::string> liberty_cells(const std::string& path);

}  // namespace headtail
