// Setup search of the paths in ngspice. A setup deck is the path deck's circuit and stimulus with
// the capture flop on a clock of its own, one deck for each launch edge of one launch flop, driver,
// family and capture flop (or of their twins). Each point first finds the arrival at the capture pin
// with the capture clock held low, and then bisects the capture edge against that arrival with the
// characteriser's setup criterion and control text (decks/bisection.inc).
#pragma once

#include "characterize/combinational.hpp"
#include "characterize/constraints.hpp"
#include "kit/liberty_header.hpp"
#include "path/path.hpp"
#include "spice/runner.hpp"

#include <string>
#include <vector>

namespace headtail {

// One launch edge of a path in its setup deck, in seconds. Times count from the launch clock's 50%
// crossing, and the setups from the capture pin's 50% crossing to the capture clock's.
struct PathSetup {
    double clock = 0;             // launch CLK 50%, from the start of the transient
    double arrival = 0;           // launch CLK 50% to capture D 50%
    double d_slew = 0;            // capture D, 20% to 80%
    double clock_slew = 0;        // launch CLK, 20% to 80%
    double setup = 0;             // the bisection's answer, its last passing setup
    double failing = 0;           // its last failing setup
    double reference_delay = 0;   // capture CLK to Q with a 2 ns setup

    // The latest capture edge that fails, arrival plus the last failing setup
    double latest_failing_edge() const { return arrival + failing; }
    // The nominal capture edge, one period after the launch, less the latest capture edge that fails
    double slack(double period) const { return period - latest_failing_edge(); }
};

struct PathSetupTiming {
    std::string path;             // Path::name()
    PathSetup rise, fall;         // rising launch (Q rises) and falling launch
};

// Deck of decks/path_setup.sp for the rising or the falling launch of paths that path_deck accepts
// in one deck.
std::string path_setup_deck(const CharacterizeSetup& setup, const std::vector<Path>& paths, double clock_slew,
                            int segments, bool rising);

// The bisection of every point: the characteriser's setup bracket, count and criterion for the
// capture flop's D edge that follows the launch.
BisectionPlan path_setup_plan(const CharacterizeSetup& setup, size_t points, bool rising);
std::vector<std::string> path_setup_arrival_keys();

// The setups of a deck's lines, one for each of its paths in order. Besides read_bisection's
// refusals, every point needs one arrival line of its own wire, a launch flop at the old value
// before the launch, a capture pin that crosses the launch's way and settles within 1% of the new
// rail.
std::vector<PathSetup> read_path_setup(const std::string& lines, const BisectionPlan& plan,
                                       const LibertyHeader& header, double vdd, const std::vector<Path>& paths,
                                       bool rising, const std::string& source);

struct PathSetupJobs {
    std::vector<SpiceJob> jobs;
    std::vector<std::vector<Path>> paths;   // for each job, its paths in point order
    std::vector<bool> rising;
    std::vector<BisectionPlan> plans;
};

// Two jobs, rising and falling launch, for each group that path_deck accepts.
PathSetupJobs path_setup_jobs(const CharacterizeSetup& setup, const std::vector<Path>& paths, double clock_slew,
                              int segments);

}  // namespace headtail
