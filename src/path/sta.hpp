// OpenSTA's figures of the paths, as sta/time_paths.tcl writes them.
#pragma once

#include "path/path.hpp"

#include <map>
#include <string>
#include <vector>

namespace headtail {

// calculator -> path name -> figures in seconds
using StaPathResults = std::map<std::string, std::map<std::string, PathTiming>>;

// Every calculator and path in the file. Refuses a file without calculators, calculators that differ
// in their paths, and a missing edge or figure or one that is no finite number, the setup check's
// figures among them. The directions are set to the edge's own, because OpenSTA always times an edge
// its own way.
StaPathResults read_path_json(const std::string& path);

// The given calculators and paths only, each of which must be in the file.
StaPathResults read_path_json(const std::string& path, const std::vector<std::string>& calculators,
                              const std::vector<std::string>& paths);

}  // namespace headtail
