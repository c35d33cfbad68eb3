// Two-axis lookup tables and their bilinear interpolation, as OpenSTA reads them.
#pragma once

#include <Eigen/Dense>
#include <string>
#include <vector>

namespace headtail {

struct Table2D {
    std::vector<double> index_1;   // rows, input slew in seconds
    std::vector<double> index_2;   // columns, load in farads
    Eigen::MatrixXd values;

    Table2D() = default;
    Table2D(std::vector<double> rows, std::vector<double> columns);

    // Bilinear between the four surrounding entries; a point outside the indexes is refused.
    double interpolate(double x, double y) const;
    void check_shape(const std::string& what) const;
};

// Index of the interval [values[i], values[i+1]] holding x; refuses x outside.
size_t interval_of(const std::vector<double>& values, double x, const std::string& axis);

}  // namespace headtail
