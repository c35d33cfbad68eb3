// Wire stage figures of OpenSTA against ngspice, under each delay calculator.
// sta/time_stages.tcl writes the OpenSTA figures of every stage as JSON. The stage delay and the
// receiver slew are gated, each held to its stage bound; the split at the driver output is compared
// without a bound. A stage is judged over both edges and every input slew of its driver, family and
// length, and its trust length is the longest length up to which every shorter stage holds.
#pragma once

#include "report/bounds.hpp"
#include "report/listing.hpp"
#include "stage/stage.hpp"

#include <map>
#include <string>
#include <vector>

namespace headtail {

// One stage under one delay calculator
struct StaStage {
    StageFigures rise, fall;   // seconds
    bool ccs_rise = false;     // prima simulated the CCS tables on that edge of the driver output
    bool ccs_fall = false;
};

// calculator -> stage name -> figures
using StaStageResults = std::map<std::string, std::map<std::string, StaStage>>;

StaStageResults read_stage_json(const std::string& path, const std::vector<std::string>& calculators,
                                const std::vector<std::string>& stages);

struct FigureComparison {
    std::string stage;
    std::string edge;      // rise or fall, of the driver output
    std::string figure;    // stage_delay, receiver_slew, driver_delay, driver_slew or net_delay
    bool gated = false;    // held to its bound; the split at the driver output is not
    double sta = 0;
    double ngspice = 0;
    double error = 0;      // sta - ngspice
    double allowed = 0;    // by the stage bound, also for a figure that is not gated
    bool holds() const;
};

struct StageComparison {
    std::string calculator;
    Bound delay, slew;
    std::vector<FigureComparison> figures;
    Worst worst;                          // greatest ratio of error to allowance among the gated figures
    std::vector<std::string> fallbacks;   // "stage edge" where prima did not simulate the CCS tables
    bool holds() const { return worst.holds() && fallbacks.empty(); }
};

StageComparison compare_stages(const std::vector<StageTiming>& ngspice, const StaStageResults& results,
                               const std::string& calculator, const Bound& delay, const Bound& slew);

// The worst of each figure over the stages of one wire family and length, both edges
struct GroupWorst {
    std::string family;
    double length_um = 0;
    Worst stage_delay, receiver_slew, driver_delay, driver_slew, net_delay;
};

// Groups ordered by family, then length; every compared stage must be in stages.
std::vector<GroupWorst> worst_per_group(const StageComparison& comparison,
                                        const std::map<std::string, Stage>& stages);

// One driver, family and length over both edges and every input slew, under one calculator
struct StageVerdict {
    std::string driver;
    std::string family;
    double length_um = 0;
    FigureComparison worst;    // the gated figure with the greatest share of its allowance
    double input_slew = 0;     // of the stage that worst belongs to
    bool holds = true;         // every gated figure within its bound, and no fallback under prima
    // FIGURE/EDGE of every gated figure that misses on some input slew, for example
    // receiver_slew/fall, stage delay first and rise first; "ccs/EDGE" where prima fell back
    std::vector<std::string> misses;
    std::string key() const;   // stage:DRIVER/FAMILY/LENGTHum, as it stands in signoff/pending
    // for the pending row: "misses receiver_slew/fall; worst: ... (run R)"
    std::string reason(const std::string& run) const;
    JudgedItem item(const std::string& run) const;
};

// Verdicts ordered by driver, family and length; every compared stage must be in stages.
std::vector<StageVerdict> stage_verdicts(const StageComparison& comparison, const std::map<std::string, Stage>& stages);

struct TrustLength {
    std::string driver;
    std::string family;
    double length_um = 0;                 // 0 where the shortest length misses
    double first_miss_um = 0;             // 0 where every length holds
    std::vector<double> holding_beyond;   // lengths past the first miss that hold
};

// For each driver and family, the longest length on the grid up to which every verdict holds.
std::vector<TrustLength> trust_lengths(const std::vector<StageVerdict>& verdicts);

}  // namespace headtail
