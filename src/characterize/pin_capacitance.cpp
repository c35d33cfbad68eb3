#include "characterize/pin_capacitance.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace headtail {

double edge_capacitance(double first, double second, double charge, double span, bool rising, const std::string& where)
{
    if (!(second > first))
        fail(where + ": the input crosses its slew thresholds out of order");
    if (!(span > 0))
        fail(where + ": the slew thresholds span no voltage");
    return (rising ? -charge : charge) / span;
}

void CapacitanceSweep::add(double slew, double rise_value, double fall_value, double swing_rise_value,
                           double swing_fall_value)
{
    slews.push_back(slew);
    rise.push_back(rise_value);
    fall.push_back(fall_value);
    swing_rise.push_back(swing_rise_value);
    swing_fall.push_back(swing_fall_value);
}

size_t nearest_slew(const std::vector<double>& slews, double slew)
{
    if (slews.empty())
        fail("no slew to pick the pin capacitance from");
    size_t best = 0;
    for (size_t i = 1; i < slews.size(); ++i)
        if (std::fabs(std::log(slews[i] / slew)) < std::fabs(std::log(slews[best] / slew)))
            best = i;
    return best;
}

std::string capacitance_line(const std::string& cell, const std::string& pin, const CapacitanceSweep& sweep,
                             size_t chosen)
{
    if (chosen >= sweep.slews.size())
        fail(cell + " pin " + pin + ": no capacitance at the chosen slew");
    auto [rise_low, rise_high] = std::minmax_element(sweep.rise.begin(), sweep.rise.end());
    auto [fall_low, fall_high] = std::minmax_element(sweep.fall.begin(), sweep.fall.end());
    double rise = sweep.rise[chosen], fall = sweep.fall[chosen];
    double swing_rise = sweep.swing_rise[chosen], swing_fall = sweep.swing_fall[chosen];
    char line[480];
    std::snprintf(line, sizeof line,
                  "capacitance %s %s at %.1f ps: rise %.3f fF, fall %.3f fF; over %.1f to %.1f ps rise %.3f to %.3f fF, "
                  "fall %.3f to %.3f fF; whole swing rise %.3f fF, fall %.3f fF, ratio rise %.3f, fall %.3f\n",
                  cell.c_str(), pin.c_str(), sweep.slews[chosen] * 1e12, rise * 1e15, fall * 1e15,
                  sweep.slews.front() * 1e12, sweep.slews.back() * 1e12, *rise_low * 1e15, *rise_high * 1e15,
                  *fall_low * 1e15, *fall_high * 1e15, swing_rise * 1e15, swing_fall * 1e15, rise / swing_rise,
                  fall / swing_fall);
    return line;
}

}  // namespace headtail
