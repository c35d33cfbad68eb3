// Step check: grid points of an arc run again at the fine step.
#pragma once

#include "characterize/combinational.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace headtail {

using StepPoint = std::pair<double, double>;   // slew, load
using TableField = std::pair<std::string, double PointResult::*>;

// Every slew whose maximum step sits at the step limit, because a tenth of its ramp (slew / 0.6)
// reaches the limit, each at the smallest load.
std::vector<StepPoint> capped_step_points(const std::vector<double>& slews, const std::vector<double>& loads,
                                          double step_limit);

struct StepChange {
    double change = 0;             // fine less coarse
    std::string table;
    StepPoint point;
};

// Largest change of any of the tables between the coarse and the fine figures of the points. A
// point missing on either side fails, naming where.
StepChange largest_step_change(const std::vector<StepPoint>& points, const std::vector<TableField>& tables,
                               const std::map<StepPoint, PointResult>& coarse,
                               const std::map<StepPoint, PointResult>& fine, const std::string& where);

bool step_holds(const StepChange& largest, double agreement);

}  // namespace headtail
