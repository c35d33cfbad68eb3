// Wire stages of a run: ngspice decks, the views OpenSTA reads, timing under every delay
// calculator, the comparison, and the check of the stages that miss under the sign-off calculator
// against their rows in the pending list.
#pragma once

#include "characterize/combinational.hpp"
#include "path/plan.hpp"
#include "spice/runner.hpp"
#include "wire/family.hpp"

#include <ostream>
#include <string>

namespace headtail {

struct StageRun {
    bool holds = false;      // the stage check passed: every miss listed, no stale or unmeasured row
    std::string report;      // Markdown: trust lengths, listed stages, worst errors per calculator
    std::string figures;     // CSV of every figure under every calculator
    std::string rows;        // pending rows of the stages that miss under the sign-off calculator
};

// folder receives the views, the sta log and its JSON; liberty is the run's written library, and
// command the one that started the run, for the report.
StageRun run_stages(const CharacterizeSetup& setup, const Plan& plan, const std::vector<WireFamily>& families,
                    const std::string& liberty, const std::string& folder, const std::string& run,
                    const std::string& command, SpiceRunner& runner, std::ostream& log);

}  // namespace headtail
