// Path figures of OpenSTA against ngspice under one delay calculator.
// The launch stage, the driver stage, the slews at Q and at the capture pin and the wire delay
// (path less twin, on both sides) are held to the stage bound, and a path whose figure misses is
// listed in the pending list. The arrival is held to the path bound and the setup slack to the flop
// class's bound, both accuracy gates that are never listed. An ngspice crossing against the launch
// edge is a miss whatever its value, and so is a setup figure that a side lacks.
#pragma once

#include "path/path.hpp"
#include "report/bounds.hpp"
#include "report/listing.hpp"

#include <map>
#include <string>
#include <vector>

namespace headtail {

struct PathFigureComparison {
    std::string path;              // Path::name()
    std::string edge;              // rise or fall, of the launch (Q's edge)
    std::string figure;            // arrival, launch_delay, driver_stage, q_slew, d_slew, wire_delay,
                                   // driver_delay, driver_slew, net_delay, setup_slack or setup_time
    bool gated = false;            // a stage figure or the wire delay, listed when it misses
    bool gate = false;             // the arrival or the setup slack, which fail the run when they miss
    double sta = 0;
    double ngspice = 0;
    double error = 0;              // sta - ngspice
    double allowed = 0;            // by the figure's bound, also for the split that is not gated
    std::string wrong_direction;   // the ngspice node that crossed against the edge, if any
    std::string missing;           // why a setup figure has no value on a side, if it has none
    bool holds() const;
    double share() const;          // error over allowance; a wrong direction or a missing figure counts as infinite
};

struct PathComparison {
    std::string calculator;
    std::vector<PathFigureComparison> figures;
};

// Every path must have figures on both sides, and every wired path its twin among paths. Only the
// setup figures may be NaN, where a setup deck failed, and they then stand as missing.
PathComparison compare_paths(const std::vector<Path>& paths, const std::map<std::string, PathTiming>& ngspice,
                             const std::map<std::string, PathTiming>& sta, const std::string& calculator,
                             const Bounds& bounds);

// One path over both launch edges
struct PathVerdict {
    std::string name;
    std::string key;                  // path:..., as it stands in the pending list
    bool holds = true;                // every gated figure within the stage bound
    bool arrival_holds = true;        // both arrivals within the path bound
    bool slack_holds = true;          // both setup slacks within the capture class's bound
    PathFigureComparison worst;       // the gated figure with the greatest share of its allowance
    PathFigureComparison arrival;     // the arrival with the greater share
    PathFigureComparison slack;       // the setup slack with the greater share
    std::vector<std::string> misses;  // FIGURE/EDGE of every gated figure that misses, in figure order
    // for the pending row: "misses q_slew/rise q_slew/fall; worst: ... (run R)"
    std::string reason(const std::string& run) const;
    JudgedItem item(const std::string& run) const;   // for the path check, by its stage figures
    std::string arrival_message() const;
    std::string slack_message() const;
};

// Verdicts in the order of paths; every compared path must be in paths.
std::vector<PathVerdict> path_verdicts(const PathComparison& comparison, const std::vector<Path>& paths);

// The worst of each figure over a set of comparisons, in the order of path_figure_names()
std::vector<std::string> path_figure_names();
std::map<std::string, PathFigureComparison> worst_figures(const std::vector<const PathFigureComparison*>& rows);

// Picoseconds with sign and percent, for example "+1.20 ps (+2.3%)", and " MISS" past the bound. A
// setup slack has no percent, and a missing figure reads "missing".
std::string error_text(const PathFigureComparison& row);

}  // namespace headtail
