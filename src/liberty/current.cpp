#include "liberty/current.hpp"

#include "kit/error.hpp"

#include <cmath>
#include <cstdio>

namespace headtail {

double vector_charge(const CurrentVector& vector)
{
    double charge = 0;
    for (size_t k = 1; k < vector.times.size() && k < vector.currents.size(); ++k)
        charge += 0.5 * (vector.currents[k] + vector.currents[k - 1]) * (vector.times[k] - vector.times[k - 1]);
    return charge;
}

void check_current_vector(const CurrentVector& vector, bool rising, const std::string& where)
{
    if (vector.times.size() != vector.currents.size())
        fail(where + ": " + std::to_string(vector.times.size()) + " times but " + std::to_string(vector.currents.size()) +
             " currents");
    if (vector.times.size() < 2)
        fail(where + ": a current vector needs at least two samples");
    if (!std::isfinite(vector.reference_time) || !(vector.slew > 0) || !(vector.load > 0))
        fail(where + ": the reference time, slew or load is not a finite positive number");
    for (size_t k = 0; k < vector.times.size(); ++k) {
        if (!std::isfinite(vector.times[k]) || !std::isfinite(vector.currents[k]))
            fail(where + ": sample " + std::to_string(k) + " is not finite");
        if (k > 0 && !(vector.times[k] > vector.times[k - 1]))
            fail(where + ": the time of sample " + std::to_string(k) + " does not increase");
    }
    double charge = vector_charge(vector);
    if (rising ? !(charge > 0) : !(charge < 0))
        fail(where + ": the charge into the load is " + std::to_string(charge) + " C, of the wrong sign for a " +
             (rising ? "rising" : "falling") + " output");
}

double charge_error(const CurrentVector& vector)
{
    double expected = vector.load * vector.voltage_change;
    if (!(std::fabs(expected) > 0))
        fail("a current vector has no voltage change to compare its charge with");
    return std::fabs(vector_charge(vector) - expected) / std::fabs(expected);
}

namespace {

// Time at which the rebuilt swing, counted from the first sample's rail, reaches level.
double crossing(const std::vector<double>& times, const std::vector<double>& swing, double level, const std::string& where)
{
    for (size_t k = 1; k < swing.size(); ++k)
        if (swing[k - 1] < level && swing[k] >= level)
            return times[k - 1] + (level - swing[k - 1]) * (times[k] - times[k - 1]) / (swing[k] - swing[k - 1]);
    char text[120];
    std::snprintf(text, sizeof text, ": the rebuilt output never reaches %.4g V of its swing", level);
    fail(where + text);
}

}  // namespace

RebuiltEdge rebuild_edge(const CurrentVector& vector, bool rising, double vdd, const Thresholds& thresholds,
                         const std::string& where)
{
    check_current_vector(vector, rising, where);
    std::vector<double> swing{0};
    double sign = rising ? 1 : -1;
    for (size_t k = 1; k < vector.times.size(); ++k)
        swing.push_back(swing.back() + sign * 0.5 * (vector.currents[k] + vector.currents[k - 1]) *
                                            (vector.times[k] - vector.times[k - 1]) / vector.load);

    // a falling output at level x has swung by vdd - x
    auto level = [&](double fraction) { return (rising ? fraction : 1 - fraction) * vdd; };
    RebuiltEdge edge;
    edge.delay = crossing(vector.times, swing, level(thresholds.delay), where) - vector.reference_time;
    double lower = crossing(vector.times, swing, level(thresholds.lower), where);
    double upper = crossing(vector.times, swing, level(thresholds.upper), where);
    edge.slew = std::fabs(upper - lower) * thresholds.derate;
    return edge;
}

}  // namespace headtail
