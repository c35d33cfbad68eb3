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

// Clock and data levels of a clear or preset arc, as 0 or 1.
struct SideState {
    int clock = 0;
    int data = 0;
    bool operator<(const SideState& other) const
    {
        return clock != other.clock ? clock < other.clock : data < other.data;
    }
};

// Clock-to-output arcs: the first launch moves the output up, the second down.
std::string clock_arc_deck(const CharacterizeSetup& setup, const CellDescription& cell, const CellArc& arc,
                           const std::vector<std::pair<double, double>>& points, double step_limit);
std::vector<std::string> clock_arc_keys();
PointResult clock_arc_point(const TaggedPoint& point, const LibertyHeader& header, double vdd, const std::string& where);

// Clear and preset arcs from the active-low clear pin, one output edge per point.
std::string clear_arc_deck(const CharacterizeSetup& setup, const CellDescription& cell, const CellArc& arc,
                           const std::vector<std::pair<double, double>>& points, const std::vector<SideState>& sides,
                           double step_limit);
std::vector<std::string> clear_arc_keys();
PointResult clear_arc_point(const TaggedPoint& point, const LibertyHeader& header, double vdd, const CellArc& arc,
                            const std::string& where);

// Every side state that a clear or preset arc allows: the clock and the data pin at 0 and 1.
std::vector<SideState> clear_arc_sides();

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
