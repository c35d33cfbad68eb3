// The step check of the path timing decks
#include "path/step.hpp"

#include "kit/error.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <string>
#include <vector>

using namespace headtail;

namespace {

PathTiming timing_of(double d_slew_fall, double arrival_rise)
{
    PathTiming timing;
    for (PathFigures* f : {&timing.rise, &timing.fall}) {
        f->arrival = 300e-12;
        f->launch_delay = 250e-12;
        f->driver_stage = 50e-12;
        f->q_slew = 40e-12;
        f->d_slew = 28e-12;
        f->driver_delay = 30e-12;
        f->driver_slew = 20e-12;
        f->net_delay = 20e-12;
    }
    timing.fall.d_slew = d_slew_fall;
    timing.rise.arrival = arrival_rise;
    return timing;
}

Path path_into(const std::string& capture, bool twin)
{
    Path path;
    path.launch = "sg13g2_dfrbp_1";
    path.driver = "sg13g2_buf_8";
    path.capture = capture;
    path.twin = twin;
    return path;
}

}  // namespace

TEST(PathStep, PathsIntoTheFirstCapture)
{
    std::vector<Path> paths{path_into("sg13g2_dfrbpq_2", false), path_into("sg13g2_dfrbp_1", false),
                            path_into("sg13g2_dfrbp_1", true), path_into("sg13g2_sdfbbp_1", true)};
    std::vector<Path> chosen = step_check_paths(paths, "sg13g2_dfrbp_1");
    ASSERT_EQ(chosen.size(), 2u);
    EXPECT_FALSE(chosen[0].twin);
    EXPECT_TRUE(chosen[1].twin);
    EXPECT_THROW(step_check_paths(paths, "nokit_dff"), Error);
}

TEST(PathStep, LargestChangeInEitherOrder)
{
    std::map<std::string, PathTiming> coarse{{"a", timing_of(27.95e-12, 300e-12)}, {"b", timing_of(28e-12, 300e-12)}};
    std::map<std::string, PathTiming> fine{{"a", timing_of(27.75e-12, 300e-12)}, {"b", timing_of(28e-12, 300.1e-12)}};
    PathStepChange largest = largest_path_step_change({"a", "b"}, coarse, fine);
    EXPECT_EQ(largest.path, "a");
    EXPECT_EQ(largest.figure, "d_slew");
    EXPECT_EQ(largest.edge, "fall");
    EXPECT_NEAR(largest.change, -0.2e-12, 1e-18);

    // the larger change on the other path, and listed second or first
    fine["b"] = timing_of(28e-12, 300.3e-12);
    for (const std::vector<std::string>& order : {std::vector<std::string>{"a", "b"}, std::vector<std::string>{"b", "a"}}) {
        largest = largest_path_step_change(order, coarse, fine);
        EXPECT_EQ(largest.path, "b");
        EXPECT_EQ(largest.figure, "arrival");
        EXPECT_EQ(largest.edge, "rise");
        EXPECT_NEAR(largest.change, 0.3e-12, 1e-18);
    }
}

TEST(PathStep, JustPastTheAgreement)
{
    PathStepChange change{0.1e-12, "a", "d_slew", "fall"};
    EXPECT_TRUE(path_step_holds(change, 0.1e-12));
    change.change = -0.1e-12;
    EXPECT_TRUE(path_step_holds(change, 0.1e-12));
    change.change = 0.1001e-12;
    EXPECT_FALSE(path_step_holds(change, 0.1e-12));
    change.change = -0.1001e-12;
    EXPECT_FALSE(path_step_holds(change, 0.1e-12));
}

TEST(PathStep, MissingOrGarbledFiguresFail)
{
    std::map<std::string, PathTiming> coarse{{"a", timing_of(28e-12, 300e-12)}};
    std::map<std::string, PathTiming> fine{{"a", timing_of(28e-12, 300e-12)}};
    EXPECT_THROW(largest_path_step_change({"a", "b"}, coarse, fine), Error);
    EXPECT_THROW(largest_path_step_change({"a"}, coarse, {}), Error);
    EXPECT_THROW(largest_path_step_change({}, coarse, fine), Error);
    fine["a"] = timing_of(std::nan(""), 300e-12);
    EXPECT_THROW(largest_path_step_change({"a"}, coarse, fine), Error);
}
