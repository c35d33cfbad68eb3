// Step check of the path timing decks: paths timed again at half the path step, and the largest
// change of any stage figure of either launch.
#pragma once

#include "path/path.hpp"

#include <map>
#include <string>
#include <vector>

namespace headtail {

// The paths that every run times again at half the path step: those into the plan's first capture
// flop, twins included.
std::vector<Path> step_check_paths(const std::vector<Path>& paths, const std::string& first_capture);

struct PathStepChange {
    double change = 0;   // fine less coarse, seconds
    std::string path, figure, edge;
};

// Largest change of the arrival, launch stage, driver stage, driver delay, net delay and the slews
// at Q, the driver output and D of both launches, over the named paths, the first on a tie. A path
// missing on either side, or a figure that is not finite, fails.
PathStepChange largest_path_step_change(const std::vector<std::string>& paths,
                                        const std::map<std::string, PathTiming>& coarse,
                                        const std::map<std::string, PathTiming>& fine);

// The change holds within agreement, either way.
bool path_step_holds(const PathStepChange& largest, double agreement);

}  // namespace headtail
