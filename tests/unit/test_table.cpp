#include "kit/error.hpp"
#include "liberty/table.hpp"

#include <gtest/gtest.h>

#include <vector>

using namespace headtail;

namespace {

// v(r, c) = 3 r^2 + 7 c + r c, plus a distinct tenth on each entry
Table2D sample_table()
{
    Table2D table({1, 2, 4}, {10, 20, 50});
    table.values.resize(3, 3);
    table.values << 83.1, 163.2, 403.3,
                    102.4, 192.5, 462.6,
                    158.7, 268.8, 598.9;
    table.check_shape("sample");
    return table;
}

}  // namespace

TEST(Table2D, InterpolatesInFirstInterval)
{
    // x = 1.25 between 1 and 2, y = 16 between 10 and 20
    // at y = 10: 83.1 + 0.25 * (102.4 - 83.1) = 87.925
    // at y = 20: 163.2 + 0.25 * (192.5 - 163.2) = 170.525
    // at y = 16: 87.925 + 0.6 * (170.525 - 87.925) = 137.485
    EXPECT_NEAR(sample_table().interpolate(1.25, 16), 137.485, 1e-9);
}

TEST(Table2D, InterpolatesInLastInterval)
{
    // x = 3.5 between 2 and 4, y = 26 between 20 and 50
    // at y = 20: 192.5 + 0.75 * (268.8 - 192.5) = 249.725
    // at y = 50: 462.6 + 0.75 * (598.9 - 462.6) = 564.825
    // at y = 26: 249.725 + 0.2 * (564.825 - 249.725) = 312.745
    EXPECT_NEAR(sample_table().interpolate(3.5, 26), 312.745, 1e-9);
}

TEST(Table2D, GridPointGivesEntry)
{
    Table2D table = sample_table();
    EXPECT_DOUBLE_EQ(table.interpolate(2, 20), 192.5);
    EXPECT_DOUBLE_EQ(table.interpolate(1, 50), 403.3);
    EXPECT_DOUBLE_EQ(table.interpolate(4, 10), 158.7);
    EXPECT_DOUBLE_EQ(table.interpolate(4, 50), 598.9);
}

TEST(Table2D, RefusesPointsOutside)
{
    Table2D table = sample_table();
    EXPECT_THROW(table.interpolate(0.5, 20), Error);
    EXPECT_THROW(table.interpolate(4.5, 20), Error);
    EXPECT_THROW(table.interpolate(2, 5), Error);
    EXPECT_THROW(table.interpolate(2, 60), Error);
}

TEST(IntervalOf, UnequalSpacing)
{
    std::vector<double> values = {0.5, 1, 3, 10};
    EXPECT_EQ(interval_of(values, 0.75, "index_1"), 0u);
    EXPECT_EQ(interval_of(values, 2, "index_1"), 1u);
    EXPECT_EQ(interval_of(values, 9.5, "index_1"), 2u);
}

TEST(IntervalOf, Edges)
{
    std::vector<double> values = {0.5, 1, 3, 10};
    EXPECT_EQ(interval_of(values, 0.5, "index_1"), 0u);
    EXPECT_EQ(interval_of(values, 10, "index_1"), 2u);
    EXPECT_THROW(interval_of(values, 0.499, "index_1"), Error);
    EXPECT_THROW(interval_of(values, 10.001, "index_1"), Error);
    EXPECT_THROW(interval_of({1}, 1, "index_1"), Error);
}
