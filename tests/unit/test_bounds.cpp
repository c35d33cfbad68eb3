#include "kit/error.hpp"
#include "report/bounds.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <string>

using namespace headtail;
namespace fs = std::filesystem;

namespace {


const Bound unseen{5, 2e-12};

}  // namespace

TEST(ReadBounds, UnseenOfSpec)
{
    Bounds bounds = read_bounds("spec/bounds.toml");
    EXPECT_DOUBLE_EQ(bounds.unseen.pct, 5);
    EXPECT_DOUBLE_EQ(bounds.unseen.floor, 2e-12);
}

TEST(ReadBounds, MissingFileThrows)
{
    EXPECT_THROW(read_bounds("spec/no_such_bounds.toml"), Error);
}

TEST(ReadBounds, MissingUnseenPsThrows)
{
    TemporaryFolder folder;
    std::string path = (folder.path / "bounds.toml").string();
    write_atomically(path,
                     "[liberty]\n"
                     "unseen_pct = 5.0\n"
                     "constraint_unseen_pct = 5.0\n"
                     "constraint_unseen_ps = 2.0\n"
                     "kit_median_plain_pct = 25.0\n");
    EXPECT_THROW(read_bounds(path), Error);
}

// 28 ps whatever the slack, so a large slack gets no percentage
TEST(ReadBounds, SetupSlackOfTheFlopClass)
{
    Bounds bounds = read_bounds("spec/bounds.toml");
    EXPECT_DOUBLE_EQ(bounds.setup_slack_flop.pct, 0);
    EXPECT_DOUBLE_EQ(bounds.setup_slack_flop.floor, 28e-12);
    EXPECT_DOUBLE_EQ(bounds.setup_slack_flop.allowed(1.5e-9), 28e-12);
    EXPECT_DOUBLE_EQ(bounds.setup_slack_flop.allowed(-1e-9), 28e-12);

    TemporaryFolder folder;
    std::string spec = read_text("spec/bounds.toml");
    size_t at = spec.find("flop = 28.0");
    ASSERT_NE(at, std::string::npos);
    EXPECT_THROW(read_bounds(folder.write("none.toml", std::string(spec).erase(at, 11))), Error);
    EXPECT_THROW(read_bounds(folder.write("text.toml", std::string(spec).replace(at, 11, "flop = \"28\""))), Error);
}

TEST(Bound, PercentOfLargeReference)
{
    EXPECT_DOUBLE_EQ(unseen.allowed(100e-12), 5e-12);
    EXPECT_FALSE(unseen.holds(105.01e-12, 100e-12));
    EXPECT_TRUE(unseen.holds(104.99e-12, 100e-12));
    EXPECT_FALSE(unseen.holds(94.99e-12, 100e-12));
}

TEST(Bound, FloorOfSmallReference)
{
    EXPECT_DOUBLE_EQ(unseen.allowed(20e-12), 2e-12);
    EXPECT_FALSE(unseen.holds(22.01e-12, 20e-12));
    EXPECT_TRUE(unseen.holds(21.99e-12, 20e-12));
    EXPECT_TRUE(unseen.holds(18.01e-12, 20e-12));
}

TEST(WorstOf, LargestRatioInEitherOrder)
{
    // A has the larger error, B the larger share of its allowance
    Comparison a{103e-12, 100e-12, "A"};
    Comparison b{21.5e-12, 20e-12, "B"};

    for (const auto& comparisons : {std::vector<Comparison>{a, b}, std::vector<Comparison>{b, a}}) {
        Worst worst = worst_of(comparisons, unseen);
        EXPECT_FALSE(worst.empty);
        EXPECT_EQ(worst.at.where, "B");
        EXPECT_NEAR(worst.error, 1.5e-12, 1e-18);
        EXPECT_DOUBLE_EQ(worst.allowed, 2e-12);
        EXPECT_NEAR(worst.ratio, 0.75, 1e-6);
        EXPECT_TRUE(worst.holds());
    }
}

TEST(WorstOf, MissAboveOne)
{
    Worst worst = worst_of({{100e-12, 100e-12, "A"}, {106e-12, 100e-12, "B"}}, unseen);
    EXPECT_EQ(worst.at.where, "B");
    EXPECT_GT(worst.ratio, 1);
    EXPECT_FALSE(worst.holds());
}

TEST(WorstOf, EmptyListHoldsNothing)
{
    Worst worst = worst_of({}, unseen);
    EXPECT_TRUE(worst.empty);
    EXPECT_FALSE(worst.holds());
}

TEST(WorstOf, NaNThrows)
{
    double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(worst_of({{100e-12, 100e-12, "A"}, {nan, 100e-12, "B"}}, unseen), Error);
    EXPECT_THROW(worst_of({{100e-12, nan, "A"}}, unseen), Error);
}
