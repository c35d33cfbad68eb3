// Wire stage decks: figures of a tagged line, their refusals, and the ladder's segment count in ngspice.
#include "stage/deck.hpp"

#include "kit/error.hpp"
#include "wire/family.hpp"
#include "wire/ladder.hpp"

#include "temporary_folder.hpp"
#include "typical_setup.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <string>
#include <vector>

using namespace headtail;

namespace {

WireFamily metal5()
{
    WireFamily family;
    family.name = "metal5";
    family.layer = "Metal5";
    family.width_um = 0.20;
    family.r_per_um = 0.515;
    family.c_per_um = 0.08883e-15;
    return family;
}

WireFamily lowcap()
{
    WireFamily family = metal5();
    family.name = "lowcap";
    family.ratio = 2.8;
    family.r_per_um = 1.442;
    family.c_per_um = 0.03172e-15;
    return family;
}

Stage stage_of(const std::string& driver, const WireFamily& family, double length_um, double slew)
{
    Stage stage;
    char name[96];
    std::snprintf(name, sizeof name, "%s_%s_%gum_%gps", driver.substr(7).c_str(), family.name.c_str(), length_um,
                  slew * 1e12);
    stage.name = name;
    stage.driver = driver;
    stage.wire = ladder_of(family, length_um);
    stage.input_slew = slew;
    return stage;
}

// sg13g2_buf_8 through 1000 um of metal5 at 50 segments, times in seconds
TaggedPoint hand_point()
{
    TaggedPoint point;
    point.values = {
        {"slew", 30e-12},     {"rseg", 10.3},        {"cseg", 1.7766e-15},  {"t1", 50e-12},
        {"t2", 1600e-12},     {"tstop", 3149e-12},   {"in1", 75e-12},       {"drv1", 150e-12},
        {"drvlo1", 128e-12},  {"drvhi1", 186e-12},   {"pin1", 175e-12},     {"pinlo1", 148e-12},
        {"pinhi1", 217e-12},  {"drvdir1", 1},        {"pindir1", 1},        {"pinend1", 1.2},
        {"in2", 1625e-12},    {"drv2", 1705e-12},    {"drvlo2", 1731e-12},  {"drvhi2", 1685e-12},
        {"pin2", 1729e-12},   {"pinlo2", 1762e-12},  {"pinhi2", 1705e-12},  {"drvdir2", -1},
        {"pindir2", -1},      {"pinend2", 0.0},
    };
    return point;
}

std::string failure_of(const TaggedPoint& point, const Stage& stage, const LibertyHeader& header)
{
    try {
        stage_timing(point, header, 1.2, stage, "hand");
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

std::string picoseconds_line(const StageFigures& figures)
{
    char line[160];
    std::snprintf(line, sizeof line, "driver delay %.3f slew %.3f, net delay %.3f, receiver slew %.3f ps",
                  figures.driver_delay * 1e12, figures.driver_slew * 1e12, figures.net_delay * 1e12,
                  figures.receiver_slew * 1e12);
    return line;
}

}  // namespace

TEST(WireStage, FiguresOfAHandLine)
{
    LibertyHeader header = typical_setup().header;
    Stage stage = stage_of("sg13g2_buf_8", metal5(), 1000, 30e-12);
    ASSERT_EQ(header.slew_derate(), 1);

    StageTiming timing = stage_timing(hand_point(), header, 1.2, stage, "hand");
    EXPECT_EQ(timing.stage, stage.name);
    EXPECT_NEAR(timing.rise.driver_delay, 75e-12, 1e-16);
    EXPECT_NEAR(timing.rise.driver_slew, 58e-12, 1e-16);
    EXPECT_NEAR(timing.rise.net_delay, 25e-12, 1e-16);
    EXPECT_NEAR(timing.rise.receiver_slew, 69e-12, 1e-16);
    EXPECT_NEAR(timing.fall.driver_delay, 80e-12, 1e-16);
    EXPECT_NEAR(timing.fall.driver_slew, 46e-12, 1e-16);
    EXPECT_NEAR(timing.fall.net_delay, 24e-12, 1e-16);
    EXPECT_NEAR(timing.fall.receiver_slew, 57e-12, 1e-16);

    // stage delay from the input and receiver crossings, equal to the split's sum on both edges
    EXPECT_NEAR(timing.rise.stage_delay, 100e-12, 1e-16);
    EXPECT_NEAR(timing.fall.stage_delay, 104e-12, 1e-16);
    EXPECT_NEAR(timing.rise.stage_delay, timing.rise.driver_delay + timing.rise.net_delay, 1e-16);
    EXPECT_NEAR(timing.fall.stage_delay, timing.fall.driver_delay + timing.fall.net_delay, 1e-16);

    // receiver pin rising on the falling edge
    TaggedPoint wrong = hand_point();
    wrong.values["pindir2"] = 1;
    std::string message = failure_of(wrong, stage, header);
    EXPECT_NE(message.find("input falling edge"), std::string::npos) << message;
    EXPECT_NE(message.find("receiver pin r_" + stage.name + "/A crosses rising"), std::string::npos) << message;

    TaggedPoint missing = hand_point();
    missing.values.erase("pinhi1");
    EXPECT_NE(failure_of(missing, stage, header).find("pinhi1"), std::string::npos);
}

TEST(WireStage, DeckRefusesMixedStages)
{
    CharacterizeSetup setup = typical_setup();
    Stage base = stage_of("sg13g2_buf_8", metal5(), 500, 30e-12);
    Stage longer = stage_of("sg13g2_buf_8", metal5(), 1000, 30e-12);
    Stage driver = stage_of("sg13g2_buf_4", metal5(), 500, 30e-12);
    Stage family = stage_of("sg13g2_buf_8", lowcap(), 500, 30e-12);
    Stage slew = stage_of("sg13g2_buf_8", metal5(), 500, 60e-12);

    EXPECT_NO_THROW(wire_stage_deck(setup, {base, longer}, 50));
    EXPECT_THROW(wire_stage_deck(setup, {base, driver}, 50), Error);
    EXPECT_THROW(wire_stage_deck(setup, {base, family}, 50), Error);
    EXPECT_THROW(wire_stage_deck(setup, {base, slew}, 50), Error);

    PointDecks grouped = wire_stage_jobs(setup, {base, driver, longer}, 50);
    ASSERT_EQ(grouped.jobs.size(), 2u);
    EXPECT_EQ(grouped.items[0], (std::vector<std::string>{base.name, longer.name}));
    EXPECT_EQ(grouped.items[1], (std::vector<std::string>{driver.name}));
}

// 200 segments against 50: the ladder of the stage decks is fine enough for the net figures.
TEST(WireStage, SegmentCountInNgspice)
{
    CharacterizeSetup setup = typical_setup();
    std::vector<Stage> stages{stage_of("sg13g2_buf_8", metal5(), 1000, 30e-12),
                              stage_of("sg13g2_buf_8", lowcap(), 1000, 30e-12)};
    std::map<std::string, Stage> by_name;
    for (const Stage& stage : stages)
        by_name[stage.name] = stage;

    TemporaryFolder folder;
    SpiceRunner runner(setup.kit, folder.path.string(), 2);
    std::map<int, std::map<std::string, StageTiming>> timings;
    for (int segments : {50, 200}) {
        PointDecks grouped = wire_stage_jobs(setup, stages, segments);
        auto results = runner.run(grouped.jobs);
        require_ok(results);
        for (size_t n = 0; n < results.size(); ++n)
            for (const TaggedPoint& point : results[n].points) {
                const Stage& stage = by_name.at(grouped.items[n].at(point.index));
                timings[segments][stage.name] = stage_timing(point, setup.header, setup.vdd, stage, grouped.jobs[n].name);
            }
    }

    for (const Stage& stage : stages) {
        const StageTiming& coarse = timings.at(50).at(stage.name);
        const StageTiming& fine = timings.at(200).at(stage.name);
        for (auto edge : {&StageTiming::rise, &StageTiming::fall}) {
            const StageFigures& a = coarse.*edge;
            const StageFigures& b = fine.*edge;
            std::string name = stage.name + (edge == &StageTiming::rise ? " rise" : " fall");
            std::cout << name << " 50 segments: " << picoseconds_line(a) << "\n"
                      << name << " 200 segments: " << picoseconds_line(b) << "\n";
            EXPECT_LE(std::fabs(a.net_delay - b.net_delay), 0.2e-12) << name;
            EXPECT_LE(std::fabs(a.receiver_slew - b.receiver_slew), 0.5e-12) << name;
        }
    }
}
