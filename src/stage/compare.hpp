// Wire stage figures of OpenSTA against ngspice, under each delay calculator.
// sta/time_stages.tcl writes the OpenSTA figures of every stage as JSON; each delay figure is held to
// the delay bound and each slew to the slew bound. Under prima an edge that it did not simulate from
// the CCS tables is a miss of its own, since its figures are then those of its table fallback.
#pragma once

#include "report/bounds.hpp"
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
    std::string figure;    // driver_delay, driver_slew, net_delay or receiver_slew
    double sta = 0;
    double ngspice = 0;
    double error = 0;      // |sta - ngspice|
    double allowed = 0;
    bool holds = false;
};

struct StageComparison {
    std::string calculator;
    Bound delay, slew;
    std::vector<FigureComparison> figures;
    Worst worst;                          // greatest ratio of error to allowance, delays and slews together
    std::vector<std::string> fallbacks;   // "stage edge" where prima did not simulate the CCS tables
    bool holds() const { return worst.holds() && fallbacks.empty(); }
};

StageComparison compare_stages(const std::vector<StageTiming>& ngspice, const StaStageResults& results,
                               const std::string& calculator, const Bound& delay, const Bound& slew);

// The worst of each figure over the stages of one wire family and length, both edges
struct GroupWorst {
    std::string family;
    double length_um = 0;
    Worst driver_delay, driver_slew, net_delay, receiver_slew;
};

// Groups ordered by family, then length; every compared stage must be in stages.
std::vector<GroupWorst> worst_per_group(const StageComparison& comparison,
                                        const std::map<std::string, Stage>& stages);

}  // namespace headtail
