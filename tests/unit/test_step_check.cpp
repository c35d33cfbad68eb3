#include "characterize/step_check.hpp"
#include "kit/error.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <vector>

using namespace headtail;

namespace {

const std::vector<double> slews{5e-12, 10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12};
const std::vector<double> loads{0.5e-15, 1e-15, 2e-15, 4e-15};
const std::vector<TableField> tables{{"cell_rise", &PointResult::delay_rise},
                                     {"rise_transition", &PointResult::transition_rise}};

PointResult figures(double delay, double transition)
{
    PointResult result;
    result.delay_rise = delay;
    result.transition_rise = transition;
    return result;
}

}  // namespace

// picker

TEST(CappedStepPoints, SlewsAtTheCapOfTenPicoseconds)
{
    // a tenth of the ramp reaches 10 ps from a 60 ps slew on
    std::vector<StepPoint> points = capped_step_points(slews, loads, 10e-12);
    std::vector<StepPoint> wanted{{80e-12, 0.5e-15}, {160e-12, 0.5e-15}, {320e-12, 0.5e-15}};
    EXPECT_EQ(points, wanted);
}

TEST(CappedStepPoints, SlewsAtTheCapOfFourPicoseconds)
{
    std::vector<StepPoint> points = capped_step_points(slews, loads, 4e-12);
    std::vector<StepPoint> wanted{{40e-12, 0.5e-15}, {80e-12, 0.5e-15}, {160e-12, 0.5e-15}, {320e-12, 0.5e-15}};
    EXPECT_EQ(points, wanted);
}

TEST(CappedStepPoints, IndexBelowTheCapGivesNone)
{
    EXPECT_TRUE(capped_step_points({5e-12, 10e-12, 20e-12, 40e-12}, loads, 10e-12).empty());
}

TEST(CappedStepPoints, SlewExactlyAtTheCapCounts)
{
    EXPECT_EQ(capped_step_points({24e-12}, loads, 4e-12).size(), 1u);
    EXPECT_EQ(capped_step_points({60e-12}, loads, 10e-12).size(), 1u);
    EXPECT_TRUE(capped_step_points({23.9e-12}, loads, 4e-12).empty());
}

TEST(CappedStepPoints, SmallestLoadInAnyOrder)
{
    for (const auto& order : {std::vector<double>{4e-15, 0.5e-15, 2e-15}, std::vector<double>{0.5e-15, 4e-15, 2e-15}}) {
        std::vector<StepPoint> points = capped_step_points({80e-12, 160e-12}, order, 10e-12);
        ASSERT_EQ(points.size(), 2u);
        for (const StepPoint& point : points)
            EXPECT_DOUBLE_EQ(point.second, 0.5e-15);
    }
}

TEST(CappedStepPoints, MissingOrBadInputThrows)
{
    EXPECT_THROW(capped_step_points({}, loads, 10e-12), Error);
    EXPECT_THROW(capped_step_points(slews, {}, 10e-12), Error);
    EXPECT_THROW(capped_step_points(slews, loads, 0), Error);
    EXPECT_THROW(capped_step_points({80e-12, -1e-12}, loads, 10e-12), Error);
    EXPECT_THROW(capped_step_points(slews, {0.5e-15, 0}, 10e-12), Error);
}

// largest change

TEST(LargestStepChange, LargerChangeInEitherOrder)
{
    StepPoint a{80e-12, 0.5e-15}, b{160e-12, 0.5e-15};
    std::map<StepPoint, PointResult> coarse{{a, figures(30e-12, 15e-12)}, {b, figures(40e-12, 16e-12)}};
    for (bool swap : {false, true}) {
        std::map<StepPoint, PointResult> fine{{a, figures(30.1e-12, 15.3e-12)}, {b, figures(40e-12, 15.6e-12)}};
        if (swap)
            fine = {{a, figures(30.1e-12, 14.6e-12)}, {b, figures(40e-12, 16.3e-12)}};
        std::vector<StepPoint> points = swap ? std::vector<StepPoint>{b, a} : std::vector<StepPoint>{a, b};
        StepChange largest = largest_step_change(points, tables, coarse, fine, "test");
        EXPECT_EQ(largest.table, "rise_transition");
        EXPECT_NEAR(largest.change, -0.4e-12, 1e-18) << swap;
        EXPECT_EQ(largest.point, swap ? a : b);
    }
}

TEST(LargestStepChange, JustPastTheAgreementFails)
{
    StepPoint a{80e-12, 0.5e-15};
    std::map<StepPoint, PointResult> coarse{{a, figures(30e-12, 15e-12)}};
    std::map<StepPoint, PointResult> past{{a, figures(30e-12, 15.501e-12)}};
    std::map<StepPoint, PointResult> inside{{a, figures(30e-12, 15.499e-12)}};
    std::map<StepPoint, PointResult> below{{a, figures(29.499e-12, 15e-12)}};
    EXPECT_FALSE(step_holds(largest_step_change({a}, tables, coarse, past, "test"), 0.5e-12));
    EXPECT_TRUE(step_holds(largest_step_change({a}, tables, coarse, inside, "test"), 0.5e-12));
    EXPECT_FALSE(step_holds(largest_step_change({a}, tables, coarse, below, "test"), 0.5e-12));
}

TEST(LargestStepChange, MissingPointThrows)
{
    StepPoint a{80e-12, 0.5e-15}, b{160e-12, 0.5e-15};
    std::map<StepPoint, PointResult> both{{a, figures(30e-12, 15e-12)}, {b, figures(40e-12, 16e-12)}};
    std::map<StepPoint, PointResult> one{{a, figures(30e-12, 15e-12)}};
    EXPECT_THROW(largest_step_change({a, b}, tables, both, one, "test"), Error);
    EXPECT_THROW(largest_step_change({a, b}, tables, one, both, "test"), Error);
    EXPECT_THROW(largest_step_change({}, tables, both, both, "test"), Error);
    EXPECT_THROW(largest_step_change({a}, {}, both, both, "test"), Error);
}

TEST(LargestStepChange, GarbledFigureThrows)
{
    StepPoint a{80e-12, 0.5e-15};
    std::map<StepPoint, PointResult> coarse{{a, figures(30e-12, 15e-12)}};
    std::map<StepPoint, PointResult> fine{{a, figures(30e-12, std::nan(""))}};
    EXPECT_THROW(largest_step_change({a}, tables, coarse, fine, "test"), Error);
}
