// ngspice decks of paths: one deck holds every wire length of one launch flop, driver, family and
// capture flop, with the wire as a ladder of equal pi segments whose R and C each point sets, and
// each twin has a deck of its own. Every point primes both flops, launches a rising and a falling
// Q, and gives the figures of both launches with the direction of every crossing.
#pragma once

#include "characterize/combinational.hpp"
#include "kit/liberty_header.hpp"
#include "path/path.hpp"
#include "spice/batch.hpp"
#include "spice/measure.hpp"
#include "spice/runner.hpp"

#include <map>
#include <string>
#include <vector>

namespace headtail {

// Deck of decks/path.sp for paths of one launch flop, driver, family and capture flop, or for twins
// of one launch flop, driver and capture flop; paths that differ in any of these are refused. The
// clock's 20% to 80% time is clock_slew, and each wire is split into the given count of segments.
// Its step is at most the grid's path step limit, where the setup decks take the step limit.
std::string path_deck(const CharacterizeSetup& setup, const std::vector<Path>& paths, double clock_slew,
                      int segments);

// Values of decks/path_circuit.inc and of the title line for the paths of one deck, under the same
// refusals as path_deck, with the filled piece as "circuit". The capture flop's clock pin is on the
// node capture_clock, which is clk in the path deck.
std::map<std::string, std::string> path_circuit_values(const CharacterizeSetup& setup, const std::vector<Path>& paths,
                                                       double clock_slew, int segments,
                                                       const std::string& capture_clock);
std::vector<std::string> path_deck_keys();

// Figures of one tagged line for both launches. A launch flop whose Q pin is not at the old value
// before the launch edge fails, as does a crossing without a direction or a capture pin left
// unsettled. A crossing against the launch edge is kept in the direction fields.
PathTiming path_timing(const TaggedPoint& point, const LibertyHeader& header, double vdd, const Path& path,
                       const std::string& where);

// The paths in groups that path_deck accepts, in the order the paths first name each group.
std::vector<std::vector<Path>> path_deck_groups(const std::vector<Path>& paths);

// One job for each group that path_deck accepts, in the order the paths first name them, with suffix
// after each job's name and each item's path name.
PointDecks path_deck_jobs(const CharacterizeSetup& setup, const std::vector<Path>& paths, double clock_slew,
                            int segments, const std::string& suffix = "");

}  // namespace headtail
