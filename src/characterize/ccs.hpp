// CCS driver vectors from the waveforms of the sweep decks. Each transition is sampled on a dense
// uniform window; the vector starts where the output last leaves its starting rail before the
// delay threshold and ends where it has settled, and its samples are picked one at a time where
// the piecewise-linear current, or the voltage integrated from it, strays furthest from the dense
// waveform, so they crowd where the current changes fastest.
#pragma once

#include "liberty/current.hpp"

#include <array>
#include <string>
#include <vector>

namespace headtail {

// Output voltage on the dense window of one transition, with times from the start of the input ramp.
struct DenseWave {
    std::vector<double> time, voltage;
};

// Fraction of the supply within which the output counts as still on its starting rail, and as
// settled on its final rail; the deck samples up to the settled level.
constexpr double rail_fraction = 0.0001;
constexpr double settled_fraction = 0.005;

// Each vector's charge must match its load's within this fraction, and the output rebuilt from it
// must match the NLDM delay and slew at its grid point within this time.
constexpr double charge_limit = 0.01;
constexpr double rebuilt_limit = 1e-12;

// The "HW sample POINT EDGE J t= v=" lines of a sweep deck: every point, both edges and every
// sample exactly once, in time order.
std::vector<std::array<DenseWave, 2>> read_dense_waves(const std::string& lines, int points, int samples,
                                                       const std::string& source);

// The vector of one transition into a capacitive load, whose current is load * dv/dt.
CurrentVector current_vector(const DenseWave& wave, double slew, double load, double reference_time, bool rising,
                             double vdd, const Thresholds& thresholds, int samples, const std::string& where);

}  // namespace headtail
