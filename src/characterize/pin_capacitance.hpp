// Pin capacitance of an input: the charge that its source delivers while the pin moves between the
// library's slew thresholds, over that voltage span, for each edge. It is measured at every slew of
// the grid, and the value at the slew nearest the plan's capacitance slew is written.
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace headtail {

// Capacitance of one edge from the pin's own threshold crossings (first and second in time) and
// the source's charge between them. The source current is negative while it charges the pin, so a
// rising edge gives a negative charge. Crossings out of order fail.
double edge_capacitance(double first, double second, double charge, double span, bool rising, const std::string& where);

// One input at every slew of a sweep, between the slew thresholds and, for comparison, the charge
// over the whole swing divided by VDD.
struct CapacitanceSweep {
    std::vector<double> slews;
    std::vector<double> rise, fall;
    std::vector<double> swing_rise, swing_fall;
    void add(double slew, double rise_value, double fall_value, double swing_rise_value, double swing_fall_value);
};

// Index of the slew nearest the given one on a log scale; an empty list fails.
size_t nearest_slew(const std::vector<double>& slews, double slew);

// One line for the run log: the chosen values, their range over the sweep and the ratio to the
// whole swing.
std::string capacitance_line(const std::string& cell, const std::string& pin, const CapacitanceSweep& sweep,
                             size_t chosen);

}  // namespace headtail
