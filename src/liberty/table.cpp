#include "liberty/table.hpp"

#include "kit/error.hpp"

#include <cmath>
#include <sstream>

namespace headtail {

Table2D::Table2D(std::vector<double> rows, std::vector<double> columns)
    : index_1(std::move(rows)), index_2(std::move(columns)),
      values(Eigen::MatrixXd::Constant(index_1.size(), index_2.size(), std::nan("")))
{
}

void Table2D::check_shape(const std::string& what) const
{
    if (index_1.size() < 2 || index_2.size() < 2)
        fail(what + ": a table needs at least two entries on each index");
    for (const auto* axis : {&index_1, &index_2})
        for (size_t i = 1; i < axis->size(); ++i)
            if (!((*axis)[i] > (*axis)[i - 1]))
                fail(what + ": index values must rise strictly");
    if (static_cast<size_t>(values.rows()) != index_1.size() || static_cast<size_t>(values.cols()) != index_2.size())
        fail(what + ": values do not match the indexes");
    for (Eigen::Index r = 0; r < values.rows(); ++r)
        for (Eigen::Index c = 0; c < values.cols(); ++c)
            if (!std::isfinite(values(r, c)))
                fail(what + ": entry (" + std::to_string(r) + ", " + std::to_string(c) + ") has no value");
}

size_t interval_of(const std::vector<double>& values, double x, const std::string& axis)
{
    if (values.size() < 2)
        fail(axis + " index has fewer than two values");
    if (!(x >= values.front() && x <= values.back())) {
        std::ostringstream message;
        message << axis << " value " << x << " lies outside the table (" << values.front() << " to " << values.back()
                << "); it is not extrapolated";
        fail(message.str());
    }
    size_t i = 0;
    while (i + 2 < values.size() && x > values[i + 1])
        ++i;
    return i;
}

double Table2D::interpolate(double x, double y) const
{
    size_t i = interval_of(index_1, x, "index_1");
    size_t j = interval_of(index_2, y, "index_2");
    double u = (x - index_1[i]) / (index_1[i + 1] - index_1[i]);
    double v = (y - index_2[j]) / (index_2[j + 1] - index_2[j]);
    return (1 - u) * (1 - v) * values(i, j) + u * (1 - v) * values(i + 1, j) + (1 - u) * v * values(i, j + 1) +
           u * v * values(i + 1, j + 1);
}

}  // namespace headtail
