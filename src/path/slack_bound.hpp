// The setup slack bound taken again on the longest path of each capture flop: with every gated
// figure at its bound, OpenSTA's slack can be off by the stage bound of the launch stage, of the
// driver stage and of the setup time that the table gives, and by the table's slope over the stage
// bound of the capture-pin slew. The figures are OpenSTA's on the run's own Liberty.
#pragma once

#include "liberty/table.hpp"
#include "path/path.hpp"
#include "report/bounds.hpp"

#include <map>
#include <string>
#include <vector>

namespace headtail {

struct SlackDerivation {
    std::string capture;
    std::string path;              // Path::name()
    std::string edge;              // rise or fall, of the launch
    double launch_delay = 0, driver_stage = 0, setup_time = 0, d_slew = 0;   // OpenSTA's
    double launch_term = 0, driver_term = 0, setup_term = 0;
    double slope = 0;              // of the setup table against the capture-pin slew, ps per ps
    double slew_allowed = 0;
    double slew_term = 0;
    double sum() const { return launch_term + driver_term + setup_term + slew_term; }
};

// One edge of one path. The setup table is the capture pin's table for the edge, rows the pin's
// slew and columns the clock's, read at OpenSTA's capture-pin slew and the clock slew.
SlackDerivation derive_slack(const Path& path, const std::string& edge, const PathFigures& sta,
                             const Table2D& setup_table, double clock_slew, const Bound& delay, const Bound& slew);

// For each capture flop of the wired paths, the path with the largest OpenSTA arrival over both
// edges, and its edge with the larger sum. tables gives each capture cell's setup tables by edge.
std::vector<SlackDerivation> derive_slack_bounds(const std::vector<Path>& paths,
                                                 const std::map<std::string, PathTiming>& sta,
                                                 const std::map<std::pair<std::string, std::string>, Table2D>& tables,
                                                 double clock_slew, const Bound& delay, const Bound& slew);

// One line, for example "slack bound on P (rise launch): 10.20 + 8.55 + 7.00 + 0.32 x 5.80 = 27.61 ps of 28 ps"
std::string derivation_text(const SlackDerivation& derivation, double bound);

}  // namespace headtail
