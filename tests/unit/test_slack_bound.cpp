// The setup slack bound's sum on a capture flop's longest path, against a hand calculation.
#include "kit/error.hpp"
#include "path/slack_bound.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

using namespace headtail;

namespace {

const Bound stage{5, 2e-12};   // 5% or 2 ps

// rows the pin's slew, columns the clock's; every entry differs, and along the pin's slew the
// table rises by 0.32 ps per ps between 80 and 160 ps at a 40 ps clock
Table2D setup_table()
{
    Table2D table({20e-12, 80e-12, 160e-12, 320e-12}, {20e-12, 40e-12, 80e-12});
    double rows[4][3] = {{100, 98, 95}, {118, 116.8, 113}, {144, 142.4, 139}, {190, 188, 186}};
    for (int i = 0; i < 4; ++i)
        for (int m = 0; m < 3; ++m)
            table.values(i, m) = rows[i][m] * 1e-12;
    return table;
}

Path wired(const std::string& capture, double length_um)
{
    Path path;
    path.driver = "sg13g2_buf_4";
    path.capture = capture;
    path.wire.family = "metal5";
    path.wire.length_um = length_um;
    return path;
}

PathFigures figures(double launch, double driver, double setup, double slew, double arrival)
{
    PathFigures out;
    out.launch_delay = launch;
    out.driver_stage = driver;
    out.setup_time = setup;
    out.d_slew = slew;
    out.arrival = arrival;
    return out;
}

}  // namespace

// By hand: 5% of 204 ps is 10.2 ps, 5% of 171 ps 8.55 ps, 5% of 140 ps 7.0 ps, and the slew of
// 116 ps may be off by 5.8 ps, over which the table at a 40 ps clock rises (142.4 - 116.8) / 80 =
// 0.32 ps per ps, 1.856 ps; 27.606 ps in all.
TEST(SlackBound, SumAgainstAHandCalculation)
{
    Path path = wired("sg13g2_sdfbbp_1", 1000);
    SlackDerivation d = derive_slack(path, "rise", figures(204e-12, 171e-12, 140e-12, 116e-12, 375e-12), setup_table(),
                                     40e-12, stage, stage);
    EXPECT_NEAR(d.launch_term, 10.2e-12, 1e-16);
    EXPECT_NEAR(d.driver_term, 8.55e-12, 1e-16);
    EXPECT_NEAR(d.setup_term, 7.0e-12, 1e-16);
    EXPECT_NEAR(d.slope, 0.32, 1e-9);
    EXPECT_NEAR(d.slew_allowed, 5.8e-12, 1e-16);
    EXPECT_NEAR(d.sum(), 27.606e-12, 1e-15);
    EXPECT_NE(derivation_text(d, 28e-12).find("27.61 ps in all of the 28 ps bound"), std::string::npos)
        << derivation_text(d, 28e-12);

    // a short slew takes the 2 ps floor, and the slope of its own interval: (116.8 - 98) / 60
    d = derive_slack(path, "rise", figures(204e-12, 171e-12, 140e-12, 30e-12, 375e-12), setup_table(), 40e-12, stage, stage);
    EXPECT_NEAR(d.slew_allowed, 2e-12, 1e-16);
    EXPECT_NEAR(d.slope, (116.8 - 98) / 60, 1e-9);
}

TEST(SlackBound, LongestPathOfEachCaptureAndItsWorseEdge)
{
    std::vector<Path> paths{wired("sg13g2_sdfbbp_1", 1000), wired("sg13g2_sdfbbp_1", 500), wired("sg13g2_dfrbp_1", 250)};
    Path twin = wired("sg13g2_sdfbbp_1", 0);
    twin.twin = true;
    paths.push_back(twin);
    std::map<std::pair<std::string, std::string>, Table2D> tables;
    for (const char* capture : {"sg13g2_sdfbbp_1", "sg13g2_dfrbp_1"})
        for (const char* edge : {"rise", "fall"})
            tables[{capture, edge}] = setup_table();

    // the later arrival picks the path in either order, and the edge with the larger sum its edge
    for (bool longer_first : {true, false}) {
        std::map<std::string, PathTiming> sta;
        double late = 400e-12, early = 300e-12;
        sta[paths[0].name()].rise = figures(200e-12, 170e-12, 140e-12, 116e-12, longer_first ? late : early);
        sta[paths[0].name()].fall = figures(150e-12, 160e-12, 140e-12, 116e-12, 250e-12);
        sta[paths[1].name()].rise = figures(200e-12, 100e-12, 140e-12, 60e-12, longer_first ? early : late);
        sta[paths[1].name()].fall = figures(200e-12, 100e-12, 140e-12, 60e-12, 200e-12);
        sta[paths[2].name()].rise = figures(190e-12, 60e-12, 130e-12, 40e-12, 250e-12);
        sta[paths[2].name()].fall = figures(190e-12, 80e-12, 130e-12, 40e-12, 270e-12);
        sta[twin.name()].rise = figures(200e-12, 40e-12, 140e-12, 30e-12, 900e-12);
        sta[twin.name()].fall = sta[twin.name()].rise;
        auto derived = derive_slack_bounds(paths, sta, tables, 40e-12, stage, stage);
        ASSERT_EQ(derived.size(), 2u);
        EXPECT_EQ(derived[0].capture, "sg13g2_sdfbbp_1");
        EXPECT_EQ(derived[0].path, (longer_first ? paths[0] : paths[1]).name());
        EXPECT_EQ(derived[0].edge, "rise");
        EXPECT_EQ(derived[1].path, paths[2].name());
        EXPECT_EQ(derived[1].edge, "fall");
    }
}

TEST(SlackBound, MissingFigureOrTableFails)
{
    Path path = wired("sg13g2_sdfbbp_1", 1000);
    double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(derive_slack(path, "rise", figures(204e-12, 171e-12, nan, 116e-12, 375e-12), setup_table(), 40e-12,
                              stage, stage),
                 Error);
    // a slew past the table's index
    EXPECT_THROW(derive_slack(path, "rise", figures(204e-12, 171e-12, 140e-12, 400e-12, 375e-12), setup_table(), 40e-12,
                              stage, stage),
                 Error);
    std::map<std::string, PathTiming> sta;
    sta[path.name()].rise = figures(204e-12, 171e-12, 140e-12, 116e-12, 375e-12);
    sta[path.name()].fall = sta[path.name()].rise;
    EXPECT_THROW(derive_slack_bounds({path}, sta, {}, 40e-12, stage, stage), Error);
    EXPECT_THROW(derive_slack_bounds({path}, {}, {{{"sg13g2_sdfbbp_1", "rise"}, setup_table()}}, 40e-12, stage, stage),
                 Error);
}
