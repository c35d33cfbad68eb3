// Characterisation of output arcs: delay, transition and internal energy tables over input slew
// and load, pin capacitance from the charge drawn between the slew thresholds, and leakage per
// state. Every arc's tables start on a geometric grid, are refined where an interpolated point 0.37
// of the way across an interval misses the unseen bound, and end with a final check at the 0.71 points.
// Combinational arcs use decks/comb_sweep.sp; sequential cells take their decks from sequential.hpp.
#pragma once

#include "characterize/ccs.hpp"
#include "characterize/cell.hpp"
#include "characterize/driver_shape.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"
#include "liberty/model.hpp"
#include "liberty/table.hpp"
#include "plan/plan.hpp"
#include "report/bounds.hpp"
#include "spice/instance.hpp"
#include "spice/runner.hpp"

#include <map>
#include <memory>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

namespace headtail {

// The kit, corner and conditions of spice/instance.hpp, and what characterisation adds to them
struct CharacterizeSetup : DeckCorner {
    LibertyHeader header;
    GridSettings grid;
    Bounds bounds;
    std::vector<double> slew_index;   // first grid of every arc
    std::vector<double> load_index;
    std::string decks;                // folder of the deck templates
    EdgeShape input_edge;             // of the combinational sweeps and the wire stages
};

// Measured figures of one slew and load point, both edges of the related input.
struct PointResult {
    double slew = 0, load = 0;
    double delay_rise = 0, delay_fall = 0;            // by the output's edge
    double transition_rise = 0, transition_fall = 0;
    double energy_rise = 0, energy_fall = 0;          // internal, joules
    // of the related pin by its edge, between the slew thresholds and over the whole swing
    double capacitance_rise = 0, capacitance_fall = 0;
    double swing_capacitance_rise = 0, swing_capacitance_fall = 0;
    // receiver capacitance of the related pin by its edge, below and above the delay threshold
    double receiver_1_rise = 0, receiver_2_rise = 0, receiver_1_fall = 0, receiver_2_fall = 0;
    // dense output waveforms by the output's edge, when the sweep sampled them, and the input's
    // delay-threshold crossing in the same frame
    DenseWave wave_rise, wave_fall;
    double reference_rise = 0, reference_fall = 0;
};

// Turns one tagged line of decks/comb_sweep.sp into figures; a wrong edge direction fails.
PointResult point_from_measures(const TaggedPoint& point, const LibertyHeader& header, double vdd,
                                const std::string& sense, const std::string& where);

// Figures of one point over its side-state runs, each delay, transition and energy the largest of
// any run, because a state with the longest delay need not have the longest transition. No run, or
// runs of different points, fail.
PointResult worst_of_states(const std::vector<PointResult>& runs, const std::string& where);

// Side states that a clear or preset arc keeps, from its figures by row (a delay or a transition at
// one probe point) and then by state: every state that is the largest in one row or more, in state
// order. A row without a figure for every state (a negative entry or a short row) fails.
std::vector<size_t> kept_states(const std::vector<std::vector<double>>& figures, size_t states, const std::string& where);

std::vector<CellModel> characterize_cells(const CharacterizeSetup& setup, const std::vector<CellDescription>& cells,
                                         SpiceRunner& runner, std::ostream& log);

// Deck of decks/comb_sweep.sp for the given points of one arc, sampling each output transition on
// wave_samples points (none below 2).
std::string comb_sweep_deck(const CharacterizeSetup& setup, const CellDescription& cell, const CellArc& arc,
                            const std::vector<std::pair<double, double>>& points, double step_limit,
                            int wave_samples = 0);
std::vector<std::string> comb_sweep_keys();

// Deck of decks/leakage.sp for every leakage state of a cell.
std::string leakage_deck(const CharacterizeSetup& setup, const CellDescription& cell);
std::vector<std::string> leakage_keys(const CellDescription& cell);

// Static power of one state from all sources: the supply and the input drivers.
double leakage_power(const TaggedPoint& point, const CellDescription& cell, const LeakageState& state, double vdd);

}  // namespace headtail
