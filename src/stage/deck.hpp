// ngspice decks of wire stages: one deck holds every wire length of one driver, family and input
// slew, with the wire as a ladder of equal pi segments whose R and C each point sets. Each point
// gives the four figures of both edges, judged by the direction of every output crossing.
#pragma once

#include "characterize/combinational.hpp"
#include "kit/liberty_header.hpp"
#include "spice/batch.hpp"
#include "spice/measure.hpp"
#include "spice/runner.hpp"
#include "stage/stage.hpp"

#include <string>
#include <vector>

namespace headtail {

// Deck of decks/wire_stage.sp for stages of one driver, receiver, family and input slew, each
// wire split into the given count of segments; stages that differ in any of these are refused.
std::string wire_stage_deck(const CharacterizeSetup& setup, const std::vector<Stage>& stages, int segments);
std::vector<std::string> wire_stage_keys();

// Figures of one tagged line by the driver output's edge. The driver is a buffer: a driver output
// or receiver pin crossing against the input's edge fails, as does a pin left unsettled.
StageTiming stage_timing(const TaggedPoint& point, const LibertyHeader& header, double vdd, const Stage& stage,
                         const std::string& where);

// One job for each driver, receiver, family and input slew, in the order the stages first name them.
PointDecks wire_stage_jobs(const CharacterizeSetup& setup, const std::vector<Stage>& stages, int segments);

}  // namespace headtail
