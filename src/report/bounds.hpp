// Accuracy bounds of spec/bounds.toml and the error measure they are held to.
#pragma once

#include <string>
#include <vector>

namespace headtail {

// An error is allowed up to the larger of pct of the reference and an absolute floor.
struct Bound {
    double pct = 0;
    double floor = 0;   // SI units (seconds for times)
    double allowed(double reference) const;
    bool holds(double model, double reference) const;
};

struct Bounds {
    Bound unseen;              // [liberty] unseen_pct, unseen_ps
    Bound constraint_unseen;   // [liberty] constraint_unseen_pct, constraint_unseen_ps
    double kit_median_plain_pct = 0;
    Bound stage_delay;         // [stage] delay_pct, delay_ps
    Bound stage_slew;          // [stage] slew_pct, slew_ps
    Bound arrival;             // [path] arrival_pct, with no floor
    Bound setup_slack_flop;    // [setup_slack_ps] flop, an absolute bound with no percentage
    std::string delay_calculator;   // [sta] delay_calculator, the sign-off one
};

Bounds read_bounds(const std::string& path);

// One comparison of a model figure with its reference.
struct Comparison {
    double model = 0;
    double reference = 0;
    std::string where;
};

struct Worst {
    bool empty = true;
    double error = 0;        // |model - reference|
    double allowed = 0;
    double ratio = 0;        // error / allowed; above 1 is a miss
    Comparison at;
    bool holds() const { return !empty && ratio <= 1.0; }
};

// A time in picoseconds for messages, for example "2.05 ps"
std::string picoseconds(double seconds);

// The comparison with the greatest ratio of error to allowance; the first one on a tie.
Worst worst_of(const std::vector<Comparison>& comparisons, const Bound& bound);

}  // namespace headtail
