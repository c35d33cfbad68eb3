// Input edge of the characterisation decks. In decks/driver_shape.sp a kit flop's Q drives an input
// of a kit cell, and each edge of Q is normalised to its own 20% to 80% time and to the swing.
// Stretched by a slew, a shape gives the PWL input of a sweep point and a row of the Liberty
// normalized_driver_waveform, and its 20% to 80% time is then that slew.
#pragma once

#include "characterize/ccs.hpp"
#include "kit/liberty_header.hpp"
#include "liberty/table.hpp"
#include "plan/cell.hpp"
#include "plan/plan.hpp"
#include "spice/runner.hpp"

#include <array>
#include <ostream>
#include <string>
#include <vector>

namespace headtail {

struct CharacterizeSetup;

// Share of the swing against time, times in 20% to 80% times from the 0% point
struct EdgeShape {
    std::vector<double> voltages;   // 0 to 1, increasing
    std::vector<double> times;      // 0 first, increasing
    std::string source;             // for the decks' comments, for example "a straight ramp"
    bool ramp() const;
};

// Straight ramp, whose full swing lasts slew / 0.6 with the usual 20% and 80% thresholds
EdgeShape ramp_shape(const LibertyHeader& header);

// Shares of the swing at which a sampled edge is read: a fixed set and the library's thresholds
std::vector<double> shape_voltages(const LibertyHeader& header);

// The shape begins where the edge last leaves its starting rail (within rail_fraction of the swing)
// before its lower slew threshold, and ends where it first comes within end_fraction of the swing
// of its final rail, which is taken as the full swing.
constexpr double end_fraction = 0.01;

// Normalised shape of one sampled edge. An edge that never leaves its rail inside the window fails,
// and so does a library whose thresholds differ between rise and fall.
EdgeShape edge_shape(const DenseWave& wave, bool rising, double vdd, const LibertyHeader& header,
                     const std::string& where);

// Mean time of two shapes at each voltage point. Both must have the same points.
EdgeShape mean_shape(const EdgeShape& a, const EdgeShape& b);

// Times at which the shape stretched to each slew reaches each voltage point, with the slews as
// index_1 and the voltages as index_2, as in normalized_driver_waveform.
Table2D stretched_shape(const EdgeShape& shape, const std::vector<double>& slews, const LibertyHeader& header);

// Time at which one row of a stretched shape reaches a share of the swing
double time_at_share(const Table2D& stretched, size_t row, double share);

// PWL points of an edge that starts at start, as SPICE expressions of the parameters slew and vdd,
// for example "{t1+0.1*slew} {0.05*vdd}", four to a line with continuation lines between
std::string shape_points(const EdgeShape& shape, const LibertyHeader& header, const std::string& start, bool rising);

// Time from the start of a stretched edge to its end, over the slew
double shape_length(const EdgeShape& shape, const LibertyHeader& header);

// Deck of decks/driver_shape.sp, in which the state output of launch drives receiver_pin of
// receiver and the receiver's output drives load. The flop's clock is a ramp of clock_slew.
std::string driver_shape_deck(const CharacterizeSetup& setup, const CellDescription& launch,
                              const CellDescription& receiver, const std::string& receiver_pin, double clock_slew,
                              double load, int samples);
std::vector<std::string> driver_shape_keys();

// Rising and falling shapes from the tagged and sampled lines of one driver_shape_deck run
std::array<EdgeShape, 2> read_driver_shapes(const std::string& lines, const LibertyHeader& header, double vdd,
                                            int samples, const std::string& source);

// Samples of each edge of Q in the plan's driver shape run
constexpr int shape_samples = 1000;

// The input edge of a plan at the setup's corner: the ramp where the plan names none, else the mean
// of the two shapes of one driver_shape_deck run, with both shapes and the mean in the log. A run
// that fails throws.
EdgeShape measure_input_edge(const CharacterizeSetup& setup, const InputEdgePlan& plan, SpiceRunner& runner,
                             std::ostream& log);

}  // namespace headtail
