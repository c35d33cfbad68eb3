#include "characterize/grid.hpp"

#include "kit/error.hpp"

#include <algorithm>

namespace headtail {

std::vector<double> geometric_index(double first, double ratio, double reach)
{
    if (!(first > 0) || !(ratio > 1) || !(reach > first))
        fail("a geometric index needs first > 0, ratio > 1 and reach > first");
    std::vector<double> index{first};
    while (index.back() < reach) {
        index.push_back(index.back() * ratio);
        if (index.size() > 64)
            fail("a geometric index may hold at most 64 values");
    }
    return index;
}

std::vector<double> fraction_points(const std::vector<double>& index, double fraction)
{
    std::vector<double> points;
    for (size_t i = 0; i + 1 < index.size(); ++i)
        points.push_back(index[i] + fraction * (index[i + 1] - index[i]));
    return points;
}

std::vector<double> with_midpoints(const std::vector<double>& index, const std::set<size_t>& intervals)
{
    std::vector<double> result = index;
    for (size_t i : intervals) {
        if (i + 1 >= index.size())
            fail("refinement names an interval past the end of the index");
        result.push_back(0.5 * (index[i] + index[i + 1]));
    }
    std::sort(result.begin(), result.end());
    return result;
}

}  // namespace headtail
