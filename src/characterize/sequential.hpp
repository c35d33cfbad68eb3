// Decks and measure readers of sequential cells. Every deck starts its flop from a known state
// with a priming clock edge, because the operating point settles the flop at Q = !D, and a point
// whose output is not at the expected level before the edge under test fails by value.
#pragma once

#include "characterize/combinational.hpp"
#include "characterize/pin_capacitance.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace headtail {

// Levels of the clock and of every free input while a clear or preset arc switches, as 0 or 1.
using SideState = std::map<std::string, int>;

// The input that launches the new value of a clock arc, and the levels of the other free inputs.
struct ClockSide {
    std::string pin;
    std::map<std::string, int> levels;
};

// Clock-to-output arcs: the first launch moves the output up, the second down. Without a side, the
// data pin launches and the other free inputs take their tie levels.
std::string clock_arc_deck(const CharacterizeSetup& setup, const CellDescription& cell, const CellArc& arc,
                           const std::vector<std::pair<double, double>>& points, double step_limit);
std::string clock_arc_deck(const CharacterizeSetup& setup, const CellDescription& cell, const CellArc& arc,
                           const std::vector<std::pair<double, double>>& points, double step_limit, const ClockSide& side);
std::vector<std::string> clock_arc_keys();
PointResult clock_arc_point(const TaggedPoint& point, const LibertyHeader& header, double vdd, const std::string& where);

// Every side state of a clock arc that its when allows: each free input that changes the stored bit
// under the other free inputs' levels, in pin order, the first pin's level the slowest to change.
std::vector<ClockSide> clock_arc_sides(const CellDescription& cell, const CellArc& arc);
ClockSide default_clock_side(const CellDescription& cell);
std::string side_text(const std::string& pin, const std::map<std::string, int>& levels);

// Clear and preset arcs from an active-low asynchronous pin, one output edge per point.
std::string clear_arc_deck(const CharacterizeSetup& setup, const CellDescription& cell, const CellArc& arc,
                           const std::vector<std::pair<double, double>>& points, const std::vector<SideState>& sides,
                           double step_limit);
std::vector<std::string> clear_arc_keys();
PointResult clear_arc_point(const TaggedPoint& point, const LibertyHeader& header, double vdd, const CellArc& arc,
                            const std::string& where);

// Every side state that a clear or preset arc's when allows: the clock and the free inputs at 0 and 1.
std::vector<SideState> clear_arc_sides(const CellDescription& cell, const CellArc& arc);

// Static and toggling states of a sequential cell: its leakage states, then each capacitance state at
// every slew of setup.slew_index. A toggling point also prints an HC line, numbered among the
// toggling points, with the pin's slew threshold crossings and its charge between them.
std::string state_deck(const CharacterizeSetup& setup, const CellDescription& cell);
std::vector<std::string> state_keys(const CellDescription& cell);
int state_points(const CellDescription& cell, size_t slews);
std::vector<std::string> state_edge_keys();
int state_edge_points(const CellDescription& cell, size_t slews);

// Job of state_deck, whose HC lines are judged before the run is cached, and those lines read back.
SpiceJob state_job(const CharacterizeSetup& setup, const CellDescription& cell);
std::vector<TaggedPoint> state_edges(const std::string& lines, const CellDescription& cell, size_t slews,
                                     const std::string& source);

struct StateFigures {
    std::vector<std::pair<std::string, double>> leakage;   // power by state
    std::map<std::string, InputPinModel> inputs;           // at the slew nearest the capacitance slew
    std::map<std::string, CapacitanceSweep> capacitance;   // every slew, for the run log
};

// Reads the HT and HC lines of state_deck. An output that moves, a pin that crosses its thresholds
// out of order and a figure that is not positive fail.
StateFigures read_states(const std::vector<TaggedPoint>& points, const std::vector<TaggedPoint>& edges,
                         const CellDescription& cell, const CharacterizeSetup& setup, const std::string& source);

}  // namespace headtail
