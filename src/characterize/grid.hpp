// Table indexes: geometric first grids, unseen points and refinement.
#pragma once

#include <cstddef>
#include <set>
#include <vector>

namespace headtail {

// first, first*ratio, ... up to and including the first value that reaches past reach
std::vector<double> geometric_index(double first, double ratio, double reach);

// The point the given fraction of the way across every interval of an index.
std::vector<double> fraction_points(const std::vector<double>& index, double fraction);

// Adds the midpoint of each named interval; returns the new index.
std::vector<double> with_midpoints(const std::vector<double>& index, const std::set<size_t>& intervals);

}  // namespace headtail
