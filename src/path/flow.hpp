// Register-to-register paths of a run: the paths whose cells the written Liberty holds, their
// ngspice decks, the views OpenSTA reads, timing under every delay calculator, the comparison, the
// arrival gate, and the check of the paths that miss under the sign-off calculator against their
// rows in the pending list.
#pragma once

#include "characterize/combinational.hpp"
#include "plan/cell.hpp"
#include "plan/plan.hpp"
#include "spice/runner.hpp"
#include "wire/family.hpp"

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

// liberty_cells are the cells the written library holds; a path naming another is dropped before
// any view is written and must stand under that cell's presence row of the pending list.
PathRun run_paths(const CharacterizeSetup& setup, const Plan& plan, const std::vector<WireFamily>& families,
                  const std::vector<CellDescription>& cells, const std::string& liberty,
                  const std::set<std::string>& liberty_cells, const std::string& folder, const std::string& run,
                  const std::string& command, SpiceRunner& runner, std::ostream& log);

}  // namespace headtail
