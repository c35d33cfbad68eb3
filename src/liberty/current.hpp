// Output current vectors of CCS driver tables, the checks that every written vector passes, and
// the output edge that OpenSTA rebuilds from a vector by integrating its current into the load.
#pragma once

#include <string>
#include <vector>

namespace headtail {

struct CurrentVector {
    double slew = 0, load = 0;
    double reference_time = 0;       // the input's delay-threshold crossing, in the frame of times
    std::vector<double> times;       // seconds
    std::vector<double> currents;    // amperes into the load, positive while the output rises
    double voltage_change = 0;       // output voltage change over the sampled window, from ngspice
};

// Trapezoidal integral of the current over the samples.
double vector_charge(const CurrentVector& vector);

// Fails, naming where, on fewer than two samples, a time without its current, a sample that is not
// finite, times that do not increase, or a charge whose sign is not that of the edge.
void check_current_vector(const CurrentVector& vector, bool rising, const std::string& where);

// |charge - load * voltage change| as a fraction of |load * voltage change|.
double charge_error(const CurrentVector& vector);

struct Thresholds {
    double delay = 0.5, lower = 0.2, upper = 0.8;   // fractions of the supply
    double derate = 1;
};

struct RebuiltEdge {
    double delay = 0;   // from the reference time to the output's delay threshold
    double slew = 0;
};

// The output starts at its rail at the first sample and follows the integral of the current over
// the load, with linear interpolation in time between samples, as OpenSTA rebuilds it.
RebuiltEdge rebuild_edge(const CurrentVector& vector, bool rising, double vdd, const Thresholds& thresholds,
                         const std::string& where);

}  // namespace headtail
