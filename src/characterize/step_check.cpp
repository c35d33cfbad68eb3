#include "characterize/step_check.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace headtail {

std::vector<StepPoint> capped_step_points(const std::vector<double>& slews, const std::vector<double>& loads,
                                          double step_limit)
{
    if (slews.empty() || loads.empty())
        fail("the step check needs a slew and a load index");
    if (!(step_limit > 0))
        fail("the step check needs a positive step limit");
    for (double value : slews)
        if (!(value > 0))
            fail("the step check needs positive slews");
    for (double value : loads)
        if (!(value > 0))
            fail("the step check needs positive loads");

    // a slew exactly at the limit counts, whatever the rounding of slew / 0.6 / 10
    double smallest = *std::min_element(loads.begin(), loads.end());
    std::vector<StepPoint> points;
    for (double slew : slews)
        if (slew / 0.6 / 10 >= step_limit * (1 - 1e-9))
            points.emplace_back(slew, smallest);
    return points;
}

StepChange largest_step_change(const std::vector<StepPoint>& points, const std::vector<TableField>& tables,
                               const std::map<StepPoint, PointResult>& coarse,
                               const std::map<StepPoint, PointResult>& fine, const std::string& where)
{
    if (points.empty() || tables.empty())
        fail(where + ": the step check has no point or no table");
    StepChange largest;
    bool first = true;
    for (const StepPoint& point : points) {
        auto before = coarse.find(point);
        auto after = fine.find(point);
        if (before == coarse.end() || after == fine.end()) {
            char text[120];
            std::snprintf(text, sizeof text, " has no %s figures at slew %.2f ps load %.3f fF",
                          before == coarse.end() ? "grid" : "fine-step", point.first * 1e12, point.second * 1e15);
            fail(where + text);
        }
        for (const auto& [name, field] : tables) {
            double change = after->second.*field - before->second.*field;
            if (!std::isfinite(change))
                fail(where + ": " + name + " is not a number at the step check");
            if (first || std::fabs(change) > std::fabs(largest.change))
                largest = {change, name, point};
            first = false;
        }
    }
    return largest;
}

bool step_holds(const StepChange& largest, double agreement)
{
    return std::fabs(largest.change) <= agreement;
}

}  // namespace headtail
