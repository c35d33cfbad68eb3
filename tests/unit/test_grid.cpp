#include "characterize/grid.hpp"
#include "kit/error.hpp"

#include <gtest/gtest.h>

#include <vector>

using namespace headtail;

namespace {

void expect_values(const std::vector<double>& got, const std::vector<double>& wanted)
{
    ASSERT_EQ(got.size(), wanted.size());
    for (size_t i = 0; i < got.size(); ++i)
        EXPECT_DOUBLE_EQ(got[i], wanted[i]) << "value " << i;
}

}  // namespace

TEST(GeometricIndex, LastValueReachesPast)
{
    expect_values(geometric_index(5e-12, 2, 200e-12), {5e-12, 10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12});
}

TEST(GeometricIndex, StopsAtReach)
{
    expect_values(geometric_index(5e-12, 2, 40e-12), {5e-12, 10e-12, 20e-12, 40e-12});
    expect_values(geometric_index(0.5e-15, 2, 2e-15), {0.5e-15, 1e-15, 2e-15});
}

TEST(GeometricIndex, BadArgumentsThrow)
{
    EXPECT_THROW(geometric_index(0, 2, 200e-12), Error);
    EXPECT_THROW(geometric_index(-5e-12, 2, 200e-12), Error);
    EXPECT_THROW(geometric_index(5e-12, 1, 200e-12), Error);
    EXPECT_THROW(geometric_index(5e-12, 0.5, 200e-12), Error);
    EXPECT_THROW(geometric_index(5e-12, 2, 5e-12), Error);
    EXPECT_THROW(geometric_index(5e-12, 2, 1e-12), Error);
    // more than 64 values
    EXPECT_THROW(geometric_index(1, 1.01, 1e6), Error);
}

TEST(FractionPoints, AcrossEveryInterval)
{
    expect_values(fraction_points({1, 2, 4}, 0.37), {1.37, 2.74});
    EXPECT_TRUE(fraction_points({1}, 0.37).empty());
}

TEST(WithMidpoints, AddsInOrder)
{
    expect_values(with_midpoints({1, 2, 4, 8}, {0, 2}), {1, 1.5, 2, 4, 6, 8});
    expect_values(with_midpoints({1, 2, 4, 8}, {1}), {1, 2, 3, 4, 8});
    expect_values(with_midpoints({1, 2, 4, 8}, {}), {1, 2, 4, 8});
}

TEST(WithMidpoints, IntervalPastEndThrows)
{
    EXPECT_THROW(with_midpoints({1, 2, 4, 8}, {3}), Error);
    EXPECT_THROW(with_midpoints({1, 2, 4, 8}, {0, 7}), Error);
}
