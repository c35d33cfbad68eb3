// Wire stages of a run: ngspice decks, the views OpenSTA reads, timing under every delay
// calculator and the comparison, with the sign-off calculator held to the stage bound.
#pragma once

#include "characterize/combinational.hpp"
#include "path/plan.hpp"
#include "spice/runner.hpp"
#include "wire/family.hpp"

#include <ostream>
#include <string>

namespace headtail {

struct StageRun {
    bool holds = false;      // every figure of the sign-off calculator within its bound
    std::string report;      // Markdown, worst error per calculator, family and length
    std::string misses;      // one line for each figure that misses
    std::string figures;     // CSV of every figure under every calculator
};

// folder receives the views, the sta log and its JSON; liberty is the run's written library, and
// command the one that started the run, for the report.
StageRun run_stages(const CharacterizeSetup& setup, const Plan& plan, const std::vector<WireFamily>& families,
                    const std::string& liberty, const std::string& folder, const std::string& run,
                    const std::string& command, SpiceRunner& runner, std::ostream& log);

}  // namespace headtail
