// Wire stages of a run: the stages whose cells the written Liberty holds, their ngspice decks, the
// views OpenSTA reads, timing under every delay calculator, the comparison, and the check of the
// stages that miss under the sign-off calculator against their rows in the pending list.
#pragma once

#include "characterize/combinational.hpp"
#include "plan/plan.hpp"
#include "spice/runner.hpp"
#include "stage/stage.hpp"

#include <map>
#include <ostream>
#include <set>
#include <string>
#include <vector>

namespace headtail {

struct StageRun {
    bool holds = false;      // the stage check passed: every miss listed, no stale or unmeasured row
    std::string report;      // Markdown: trust lengths, listed stages, worst errors per calculator
    std::string figures;     // CSV of every figure under every calculator
    std::string rows;        // pending rows of the stages that miss under the sign-off calculator
};

// ngspice figures of every planned stage, which need no Liberty
struct StageSimulation {
    std::vector<Stage> planned;
    std::map<std::string, StageTiming> ngspice;
};
StageSimulation simulate_stages(const CharacterizeSetup& setup, const Plan& plan, const std::vector<Stage>& stages,
                                SpiceRunner& runner);

// liberty is the library to time with and liberty_cells the cells it holds; a stage whose driver or
// receiver is not among them is left out and must stand under that cell's presence row. folder
// receives the views, the sta log and its JSON, and command is the one that started the run, for
// the report.
StageRun run_stages(const CharacterizeSetup& setup, const Plan& plan, const StageSimulation& simulation,
                    const std::string& liberty, const std::set<std::string>& liberty_cells,
                    const std::string& folder, const std::string& run, const std::string& command,
                    std::ostream& log);

}  // namespace headtail
