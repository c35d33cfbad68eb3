// Register-to-register paths of a run: the paths whose cells the written Liberty holds, their
// ngspice decks, the views OpenSTA reads, timing under every delay calculator, the comparison, the
// arrival gate, and the check of the paths that miss under the sign-off calculator against their
// rows in the pending list.
#pragma once

#include "characterize/combinational.hpp"
#include "plan/cell.hpp"
#include "path/path.hpp"
#include "plan/plan.hpp"
#include "spice/runner.hpp"
#include "wire/family.hpp"

#include <map>
#include <ostream>
#include <set>
#include <string>
#include <vector>

namespace headtail {

struct PathRun {
    bool holds = false;      // every arrival within its bound, every miss listed, no stale or unmeasured row
    std::string report;      // Markdown: every path and edge under the sign-off calculator, the others' worst
    std::string figures;     // CSV of every figure under every calculator
    std::string rows;        // pending rows of the paths that miss under the sign-off calculator
};

// ngspice figures of every planned path with its setup searches, which need no Liberty. A setup
// deck that fails leaves its paths without setup figures and its message in search_failures. The
// paths into the plan's first capture flop are timed again at half the path step, and a figure
// that moves by more than the grid's path step agreement fails the path check.
struct PathSimulation {
    std::vector<Path> planned;
    std::map<std::string, PathTiming> ngspice;
    std::vector<std::string> search_failures;
    std::vector<std::string> step_failures;   // the step check's line when a figure moves too far
    std::string log;
};
PathSimulation simulate_paths(const CharacterizeSetup& setup, const Plan& plan, const std::vector<WireFamily>& families,
                              const std::vector<CellDescription>& cells, SpiceRunner& runner);

// liberty is the library to time with and liberty_cells the cells it holds; a path naming another is
// dropped before any view is written and must stand under that cell's presence row of the pending
// list.
PathRun run_paths(const CharacterizeSetup& setup, const Plan& plan, const PathSimulation& simulation,
                  const std::string& liberty, const std::set<std::string>& liberty_cells, const std::string& folder,
                  const std::string& run, const std::string& command, std::ostream& log);

}  // namespace headtail
