// Path decks: tagged lines and their refusals, the CI pair in ngspice, and the wire-on-QN fault.
#include "path/deck.hpp"

#include "characterize/cell.hpp"
#include "kit/error.hpp"
#include "liberty/cells.hpp"
#include "stage/deck.hpp"
#include "wire/family.hpp"
#include "wire/ladder.hpp"

#include "temporary_folder.hpp"
#include "typical_setup.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

using namespace headtail;
namespace fs = std::filesystem;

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

Path path_of(const std::string& driver, const WireFamily& family, double length_um)
{
    Path path;
    path.driver = driver;
    path.launch_pins = flop_pins(read_cell("cells/sg13g2_dfrbp_1.toml"));
    path.capture_pins = path.launch_pins;
    path.wire = ladder_of(family, length_um);
    return path;
}

Path twin_of(const Path& path)
{
    Path twin = path;
    twin.twin = true;
    twin.wire = Ladder();
    return twin;
}

// sg13g2_buf_4 on 250 um of metal5 at 50 segments, times in seconds
const char* const hand_line =
    "HT 0 slew=4e-11 segments=50 rseg=2.575 cseg=4.4415e-16 ta1=3.05e-09 tb1=6.05e-09 state1=0.002 "
    "clk1=3.1e-09 q1=3.25e-09 qlo1=3.23e-09 qhi1=3.27e-09 drv1=3.33e-09 drvlo1=3.31e-09 drvhi1=3.36e-09 "
    "pin1=3.36e-09 pinlo1=3.335e-09 pinhi1=3.395e-09 qdir1=1 drvdir1=1 pindir1=1 pinend1=1.2 "
    "ta2=6.05e-09 tb2=7.599e-09 state2=1.199 clk2=6.1e-09 q2=6.26e-09 qlo2=6.28e-09 qhi2=6.245e-09 "
    "drv2=6.335e-09 drvlo2=6.36e-09 drvhi2=6.315e-09 pin2=6.362e-09 pinlo2=6.39e-09 pinhi2=6.335e-09 "
    "qdir2=-1 drvdir2=-1 pindir2=-1 pinend2=0.0003\n";

TaggedPoint hand_point()
{
    return parse_tagged(hand_line, "HT", 1, path_deck_keys(), "hand").at(0);
}

const LibertyHeader& typical_header()
{
    static const LibertyHeader header = typical_setup().header;
    return header;
}

std::string failure_of(const TaggedPoint& point, const Path& path)
{
    try {
        path_timing(point, typical_header(), 1.2, path, "hand");
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

std::string picoseconds_line(const PathFigures& figures)
{
    char line[320];
    std::snprintf(line, sizeof line,
                  "arrival %.3f, launch %.3f, driver stage %.3f, Q slew %.3f, D slew %.3f, driver delay %.3f "
                  "slew %.3f, net delay %.3f ps, directions %d %d %d",
                  figures.arrival * 1e12, figures.launch_delay * 1e12, figures.driver_stage * 1e12,
                  figures.q_slew * 1e12, figures.d_slew * 1e12, figures.driver_delay * 1e12,
                  figures.driver_slew * 1e12, figures.net_delay * 1e12, figures.q_direction,
                  figures.driver_direction, figures.d_direction);
    return line;
}

// Every job of the given paths in one run, timed by path name
std::map<std::string, PathTiming> simulate(const std::vector<Path>& paths, const PointDecks& grouped)
{
    CharacterizeSetup setup = typical_setup();
    std::map<std::string, Path> by_name;
    for (const Path& path : paths)
        by_name[path.name()] = path;

    TemporaryFolder folder;
    SpiceRunner runner(setup.kit, folder.path.string(), 2);
    auto results = runner.run(grouped.jobs);
    require_ok(results);
    std::map<std::string, PathTiming> timings;
    for (size_t n = 0; n < results.size(); ++n)
        for (const TaggedPoint& point : results[n].points) {
            const Path& path = by_name.at(grouped.items[n].at(point.index));
            timings[path.name()] = path_timing(point, setup.header, setup.vdd, path, grouped.jobs[n].name);
        }
    return timings;
}

// The CI pair, sg13g2_buf_4 on 250 um of metal5 and its twin, simulated once for the tests below
const std::map<std::string, PathTiming>& ci_pair()
{
    static const std::map<std::string, PathTiming> timings = [] {
        Plan plan = read_plan("plans/ci.toml");
        Path path = path_of("sg13g2_buf_4", metal5(), 250);
        std::vector<Path> paths{path, twin_of(path)};
        return simulate(paths, path_deck_jobs(typical_setup(), paths, plan.paths.clock_slew, plan.paths.segments));
    }();
    return timings;
}

}  // namespace

TEST(PathDeck, FiguresOfAHandLine)
{
    const LibertyHeader& header = typical_header();
    Path path = path_of("sg13g2_buf_4", metal5(), 250);
    ASSERT_EQ(header.slew_derate(), 1);

    PathTiming timing = path_timing(hand_point(), header, 1.2, path, "hand");
    EXPECT_EQ(timing.path, path.name());
    const PathFigures& rise = timing.rise;
    EXPECT_NEAR(rise.arrival, 260e-12, 1e-16);
    EXPECT_NEAR(rise.launch_delay, 150e-12, 1e-16);
    EXPECT_NEAR(rise.driver_stage, 110e-12, 1e-16);
    EXPECT_NEAR(rise.q_slew, 40e-12, 1e-16);
    EXPECT_NEAR(rise.d_slew, 60e-12, 1e-16);
    EXPECT_NEAR(rise.driver_delay, 80e-12, 1e-16);
    EXPECT_NEAR(rise.driver_slew, 50e-12, 1e-16);
    EXPECT_NEAR(rise.net_delay, 30e-12, 1e-16);
    EXPECT_EQ(rise.q_direction, 1);
    EXPECT_EQ(rise.driver_direction, 1);
    EXPECT_EQ(rise.d_direction, 1);

    const PathFigures& fall = timing.fall;
    EXPECT_NEAR(fall.arrival, 262e-12, 1e-16);
    EXPECT_NEAR(fall.launch_delay, 160e-12, 1e-16);
    EXPECT_NEAR(fall.driver_stage, 102e-12, 1e-16);
    EXPECT_NEAR(fall.q_slew, 35e-12, 1e-16);
    EXPECT_NEAR(fall.d_slew, 55e-12, 1e-16);
    EXPECT_NEAR(fall.driver_delay, 75e-12, 1e-16);
    EXPECT_NEAR(fall.driver_slew, 45e-12, 1e-16);
    EXPECT_NEAR(fall.net_delay, 27e-12, 1e-16);
    EXPECT_EQ(fall.q_direction, -1);
    EXPECT_EQ(fall.driver_direction, -1);
    EXPECT_EQ(fall.d_direction, -1);

    // the split adds up on both launches
    for (const PathFigures* figures : {&rise, &fall}) {
        EXPECT_NEAR(figures->arrival, figures->launch_delay + figures->driver_stage, 1e-16);
        EXPECT_NEAR(figures->driver_stage, figures->driver_delay + figures->net_delay, 1e-16);
    }
}

TEST(PathDeck, LineOfAnotherWireFails)
{
    Path path = path_of("sg13g2_buf_4", metal5(), 250);
    EXPECT_EQ(failure_of(hand_point(), path), "");
    EXPECT_NE(failure_of(hand_point(), path_of("sg13g2_buf_4", metal5(), 251)).find("does not match"),
              std::string::npos);
    EXPECT_NE(failure_of(hand_point(), path_of("sg13g2_buf_4", lowcap(), 250)).find("does not match"),
              std::string::npos);
    EXPECT_NE(failure_of(hand_point(), twin_of(path)).find("a twin has none"), std::string::npos);

    TaggedPoint twin = hand_point();
    twin.values["segments"] = 0, twin.values["rseg"] = 0, twin.values["cseg"] = 0;
    EXPECT_EQ(failure_of(twin, twin_of(path)), "");
    EXPECT_NE(failure_of(twin, path).find("does not match"), std::string::npos);

    TaggedPoint slow = hand_point();
    slow.values["slew"] = 0;
    EXPECT_NE(failure_of(slow, path).find("clock slew"), std::string::npos);
}

// Q of the launch flop within 10% of VDD of the old value passes, just past it fails
TEST(PathDeck, WrongStateFails)
{
    Path path = path_of("sg13g2_buf_4", metal5(), 250);
    TaggedPoint point = hand_point();
    point.values["state1"] = 0.119;
    point.values["state2"] = 1.2 - 0.119;
    EXPECT_EQ(failure_of(point, path), "");

    TaggedPoint low = hand_point();
    low.values["state1"] = 0.121;
    std::string message = failure_of(low, path);
    EXPECT_NE(message.find("rising launch: the launch flop's Q pin is at 0.121 V before the launch edge"),
              std::string::npos)
        << message;

    TaggedPoint high = hand_point();
    high.values["state2"] = 1.2 - 0.121;
    EXPECT_NE(failure_of(high, path).find("falling launch"), std::string::npos);
}

TEST(PathDeck, MissingOrGarbledFigureFails)
{
    Path path = path_of("sg13g2_buf_4", metal5(), 250);
    for (const std::string& key : path_deck_keys()) {
        TaggedPoint missing = hand_point();
        missing.values.erase(key);
        EXPECT_NE(failure_of(missing, path).find("no value " + key), std::string::npos) << key;
    }

    std::string line = hand_line;
    std::string garbled = line.replace(line.find("pin1=3.36e-09"), 13, "pin1=3.36e-09x");
    EXPECT_THROW(parse_tagged(garbled, "HT", 1, path_deck_keys(), "garbled"), Error);
    EXPECT_THROW(parse_tagged(std::string(hand_line).substr(0, 400), "HT", 1, path_deck_keys(), "short"), Error);

    TaggedPoint direction = hand_point();
    direction.values["drvdir2"] = 0;
    EXPECT_NE(failure_of(direction, path).find("driver output d_" + path.name() + "/X has no crossing direction"),
              std::string::npos);

    // settled within 1% of a rail, on either rail
    TaggedPoint settled = hand_point();
    settled.values["pinend1"] = 1.2 - 0.0119;
    settled.values["pinend2"] = 1.2;
    EXPECT_EQ(failure_of(settled, path), "");
    settled.values["pinend1"] = 1.2 - 0.0121;
    EXPECT_NE(failure_of(settled, path).find("has not settled"), std::string::npos);

    // a crossing of the next launch
    TaggedPoint late = hand_point();
    late.values["pin1"] = 6.051e-9;
    EXPECT_NE(failure_of(late, path).find("crossing pin1 lies outside the launch"), std::string::npos);

    TaggedPoint flat = hand_point();
    flat.values["qhi1"] = flat.values["qlo1"];
    EXPECT_NE(failure_of(flat, path).find("not positive"), std::string::npos);
}

// A crossing against the launch is a value, judged by the comparison, never a refusal.
TEST(PathDeck, WrongDirectionIsAValue)
{
    Path path = path_of("sg13g2_buf_4", metal5(), 250);
    TaggedPoint point = hand_point();
    point.values["qdir1"] = -1;
    point.values["pindir1"] = -1;
    point.values["drvdir2"] = 1;
    PathTiming timing;
    ASSERT_NO_THROW(timing = path_timing(point, typical_header(), 1.2, path, "hand"));
    EXPECT_EQ(timing.rise.q_direction, -1);
    EXPECT_EQ(timing.rise.driver_direction, 1);
    EXPECT_EQ(timing.rise.d_direction, -1);
    EXPECT_EQ(timing.fall.driver_direction, 1);
    EXPECT_NEAR(timing.rise.arrival, 260e-12, 1e-16);
}

TEST(PathDeck, DeckRefusesMixedGroups)
{
    CharacterizeSetup setup = typical_setup();
    Path base = path_of("sg13g2_buf_4", metal5(), 250);
    Path longer = path_of("sg13g2_buf_4", metal5(), 1000);
    Path driver = path_of("sg13g2_buf_8", metal5(), 250);
    Path family = path_of("sg13g2_buf_4", lowcap(), 250);
    Path capture = base;
    capture.capture = "sg13g2_dfrbpq_2";
    Path twin = twin_of(base);

    std::string deck = path_deck(setup, {base, longer}, 40e-12, 50);
    EXPECT_EQ(deck.rfind("* headtail path: sg13g2_dfrbp_1 into sg13g2_buf_4 through 50 pi segments of metal5", 0), 0u);
    EXPECT_NE(deck.find("\nxlaunch lq lqn clk d vdd vdd vss sg13g2_dfrbp_1\n"), std::string::npos);
    EXPECT_NE(deck.find("\nvjoin lq q 0\nxdriver drive q vdd vss sg13g2_buf_4\n"), std::string::npos);
    EXPECT_NE(deck.find("\nxcapture cq cqn clk pin vdd vdd vss sg13g2_dfrbp_1\n"), std::string::npos);
    EXPECT_NE(deck.find("\nxseg50 w49 pin wire_segment\n"), std::string::npos);
    EXPECT_THROW(path_deck(setup, {base, driver}, 40e-12, 50), Error);
    EXPECT_THROW(path_deck(setup, {base, family}, 40e-12, 50), Error);
    EXPECT_THROW(path_deck(setup, {base, capture}, 40e-12, 50), Error);
    EXPECT_THROW(path_deck(setup, {base, twin}, 40e-12, 50), Error);
    EXPECT_THROW(path_deck(setup, {base}, 0, 50), Error);
    EXPECT_THROW(path_deck(setup, {base}, 40e-12, 0), Error);

    std::string twin_deck = path_deck(setup, {twin}, 40e-12, 50);
    EXPECT_NE(twin_deck.find("\nvtwin drive pin 0\n"), std::string::npos);
    EXPECT_EQ(twin_deck.find("wire_segment\n\n"), std::string::npos);

    // the clock must be low again before D changes: 175 ps passes, 190 ps is too slow
    EXPECT_NO_THROW(path_deck(setup, {base}, 175e-12, 50));
    EXPECT_THROW(path_deck(setup, {base}, 190e-12, 50), Error);

    PointDecks grouped = path_deck_jobs(setup, {base, twin, driver, longer, twin}, 40e-12, 50);
    ASSERT_EQ(grouped.jobs.size(), 3u);
    EXPECT_EQ(grouped.items[0], (std::vector<std::string>{base.name(), longer.name()}));
    EXPECT_EQ(grouped.items[1], (std::vector<std::string>{twin.name(), twin.name()}));
    EXPECT_EQ(grouped.items[2], (std::vector<std::string>{driver.name()}));
    EXPECT_EQ(grouped.jobs[0].name, "sg13g2_dfrbp_1/sg13g2_buf_4/metal5/50_segments/sg13g2_dfrbp_1");
    EXPECT_EQ(grouped.jobs[1].name, "sg13g2_dfrbp_1/sg13g2_buf_4/twin/sg13g2_dfrbp_1");
    EXPECT_EQ(grouped.jobs[0].points, 2);
}

TEST(PathDeck, PathAndTwinInNgspice)
{
    const auto& timings = ci_pair();
    Path path = path_of("sg13g2_buf_4", metal5(), 250);
    const PathTiming& wired = timings.at(path.name());
    const PathTiming& twin = timings.at(path.twin_name());

    for (auto edge : {&PathTiming::rise, &PathTiming::fall}) {
        bool rising = edge == &PathTiming::rise;
        int direction = rising ? 1 : -1;
        std::string name = rising ? " rise" : " fall";
        for (const PathTiming* timing : {&wired, &twin}) {
            const PathFigures& figures = timing->*edge;
            std::cout << timing->path << name << ": " << picoseconds_line(figures) << "\n";
            EXPECT_EQ(figures.q_direction, direction) << timing->path << name;
            EXPECT_EQ(figures.driver_direction, direction) << timing->path << name;
            EXPECT_EQ(figures.d_direction, direction) << timing->path << name;
            for (double value : {figures.arrival, figures.launch_delay, figures.driver_stage, figures.q_slew,
                                 figures.d_slew, figures.driver_delay, figures.driver_slew})
                EXPECT_GT(value, 0) << timing->path << name;
        }
        const PathFigures& a = wired.*edge;
        const PathFigures& b = twin.*edge;
        EXPECT_GT(a.net_delay, 0) << name;
        EXPECT_LT(std::fabs(b.net_delay), 0.05e-12) << name;
        EXPECT_GT(a.arrival - b.arrival, 0) << name;
        std::cout << "wire delay" << name << ": " << (a.arrival - b.arrival) * 1e12 << " ps\n";
    }
}

// The wire delay of the path deck against the wire stage deck of the same driver, family and length,
// fed with a ramp of the Q slew that the path deck measured on each launch. The stage's receiver is
// the capture flop's D pin, with CLK high as it is in the path while D moves, because the A pin of
// sg13g2_buf_4 (4.5 fF against 1.7 fF) put the stage 1.9 ps off. The stage delay holds the buffer,
// so we take the stage at 250 um less the stage at 1 um, the shortest wire that ladder_of accepts.
TEST(PathDeck, WireDelayAgainstWireStage)
{
    CharacterizeSetup setup = typical_setup();
    const auto& timings = ci_pair();
    Path path = path_of("sg13g2_buf_4", metal5(), 250);
    const PathTiming& wired = timings.at(path.name());
    const PathTiming& twin = timings.at(path.twin_name());

    std::vector<Stage> stages;
    for (const char* edge : {"rise", "fall"})
        for (double length : {250.0, 1.0}) {
            Stage stage;
            stage.name = std::string("buf_4_metal5_") + (length > 1 ? "250um_" : "1um_") + edge;
            stage.driver = "sg13g2_buf_4";
            stage.receiver = "sg13g2_dfrbp_1";
            stage.receiver_pin = "D";
            stage.receiver_output = "Q";
            stage.receiver_ties = {{"Q_N", "rqn"}, {"CLK", "vdd"}, {"RESET_B", "vdd"}};
            stage.wire = ladder_of(metal5(), length);
            stage.input_slew = std::string(edge) == "rise" ? wired.rise.q_slew : wired.fall.q_slew;
            stages.push_back(stage);
        }
    std::map<std::string, Stage> by_name;
    for (const Stage& stage : stages)
        by_name[stage.name] = stage;

    TemporaryFolder folder;
    SpiceRunner runner(setup.kit, folder.path.string(), 2);
    PointDecks grouped = wire_stage_jobs(setup, stages, 50);
    ASSERT_EQ(grouped.jobs.size(), 2u);
    auto results = runner.run(grouped.jobs);
    require_ok(results);
    std::map<std::string, StageTiming> stage_timings;
    for (size_t n = 0; n < results.size(); ++n)
        for (const TaggedPoint& point : results[n].points) {
            const Stage& stage = by_name.at(grouped.items[n].at(point.index));
            stage_timings[stage.name] = stage_timing(point, setup.header, setup.vdd, stage, grouped.jobs[n].name);
        }

    for (auto edge : {&PathTiming::rise, &PathTiming::fall}) {
        bool rising = edge == &PathTiming::rise;
        std::string name = rising ? "rise" : "fall";
        auto stage_edge = rising ? &StageTiming::rise : &StageTiming::fall;
        double path_wire = (wired.*edge).arrival - (twin.*edge).arrival;
        double stage_long = (stage_timings.at("buf_4_metal5_250um_" + name).*stage_edge).stage_delay;
        double stage_short = (stage_timings.at("buf_4_metal5_1um_" + name).*stage_edge).stage_delay;
        double stage_wire = stage_long - stage_short;
        std::printf("%s: Q slew %.3f ps, path %.3f less twin %.3f = %.3f ps; stage %.3f less 1 um %.3f = %.3f ps\n",
                    name.c_str(), (wired.*edge).q_slew * 1e12, (wired.*edge).arrival * 1e12,
                    (twin.*edge).arrival * 1e12, path_wire * 1e12, stage_long * 1e12, stage_short * 1e12,
                    stage_wire * 1e12);
        EXPECT_LE(std::fabs(path_wire - stage_wire), 1e-12) << name;
    }
}

// The reaction to tests/faults/wire_on_qn.patch without applying it: the deck of its one path with
// the 0 V source moved from the flop's Q to its Q_N by text. The state check reads the flop's own
// Q pin and passes, and Q and the arrival cross against each launch.
TEST(PathDeck, WireOnQnFault)
{
    CharacterizeSetup setup = typical_setup();
    Plan plan = read_plan("plans/ci.toml");
    Path path = path_of("sg13g2_buf_4", metal5(), 250);
    ASSERT_EQ(path.name(), "dfrbp_1_buf_4_metal5_250um_dfrbp_1");

    std::string deck = path_deck(setup, {path}, plan.paths.clock_slew, plan.paths.segments);
    size_t join = deck.find("\nvjoin lq q 0\n");
    ASSERT_NE(join, std::string::npos);
    ASSERT_EQ(deck.find("\nvjoin lq q 0\n", join + 1), std::string::npos);
    deck.replace(join, 14, "\nvjoin lqn q 0\n");

    TemporaryFolder folder;
    SpiceRunner runner(setup.kit, folder.path.string(), 1);
    SpiceJob job = job_of("wire on Q_N", deck, 1, path_deck_keys());
    job.transients = 1;
    auto results = runner.run({job});
    ASSERT_TRUE(results[0].ok) << results[0].error;

    PathTiming timing;
    ASSERT_NO_THROW(timing = path_timing(results[0].points.at(0), setup.header, setup.vdd, path, "wire on Q_N"));
    std::cout << "wire on Q_N rise: " << picoseconds_line(timing.rise) << "\n"
              << "wire on Q_N fall: " << picoseconds_line(timing.fall) << "\n";
    for (auto edge : {&PathTiming::rise, &PathTiming::fall}) {
        const PathFigures& figures = timing.*edge;
        int against = edge == &PathTiming::rise ? -1 : 1;
        EXPECT_EQ(figures.q_direction, against);
        EXPECT_EQ(figures.driver_direction, against);
        EXPECT_EQ(figures.d_direction, against);
        EXPECT_GT(figures.launch_delay, 0);
        EXPECT_GT(figures.arrival, figures.launch_delay);
    }

    // clock-to-Q of Q_N is no clock-to-Q of Q
    const PathTiming& clean = ci_pair().at(path.name());
    EXPECT_GT(std::fabs(relative(timing.rise.launch_delay, clean.rise.launch_delay)), 0.05);
    EXPECT_GT(std::fabs(relative(timing.fall.launch_delay, clean.fall.launch_delay)), 0.05);
}

// The fault's patch applies to a clean copy of the deck generator, and the copy then holds the
// line that WireOnQnFault writes by hand.
TEST(PathDeck, WireOnQnPatchApplies)
{
    TemporaryFolder folder;
    fs::create_directories(folder.path / "src/path");
    fs::copy("src/path/deck.cpp", folder.path / "src/path/deck.cpp");
    std::string patch = fs::absolute("tests/faults/wire_on_qn.patch").string();
    std::string command = "cd " + folder.path.string() + " && patch -s -p1 --dry-run < " + patch;
    ASSERT_EQ(std::system(command.c_str()), 0) << "the test patch does not apply";
    EXPECT_EQ(read_text((folder.path / "src/path/deck.cpp").string()), read_text("src/path/deck.cpp"));

    command = "cd " + folder.path.string() + " && patch -s -p1 < " + patch;
    ASSERT_EQ(std::system(command.c_str()), 0);
    std::string patched = read_text((folder.path / "src/path/deck.cpp").string());
    EXPECT_NE(patched.find("\"vjoin lqn q 0\""), std::string::npos);
}

// R11 and R25: the setup slack bound of the flop class recomputed from the stage bound and the longest
// CI path's own figures. With every gated figure at its bound the slack can be off by the launch and
// driver stage allowances, the setup table's allowance, and the table's change over the allowance of
// the capture-pin slew. That sum must stay within the locked bound, and a term taken twice must not.
TEST(PathDeck, SetupSlackBoundFromTheLongestCiPath)
{
    CharacterizeSetup setup = typical_setup();
    Plan plan = read_plan("plans/ci.toml");
    Path path = path_of("sg13g2_buf_4", metal5(), 1000);
    std::vector<Path> paths{path};
    auto timings = simulate(paths, path_deck_jobs(setup, paths, plan.paths.clock_slew, plan.paths.segments));
    const PathTiming& timing = timings.at(path.name());
    const Bounds& bounds = setup.bounds;

    std::string liberty = "liberty/headtail_typ_1p20V_25C.lib";
    double worst = 0;
    for (bool rising : {true, false}) {
        const PathFigures& figures = rising ? timing.rise : timing.fall;
        Table2D table = read_constraint_table(liberty, "sg13g2_dfrbp_1", "D", "CLK", "setup_rising",
                                              rising ? "rise_constraint" : "fall_constraint");
        double clock = plan.paths.clock_slew;
        double setup_time = table.interpolate(figures.d_slew, clock);
        double slew_allowed = bounds.stage_slew.allowed(figures.d_slew);
        double slope = (table.interpolate(figures.d_slew + slew_allowed, clock) -
                        table.interpolate(figures.d_slew - slew_allowed, clock)) /
                       (2 * slew_allowed);
        double sum = bounds.stage_delay.allowed(figures.launch_delay) + bounds.stage_delay.allowed(figures.driver_stage) +
                     bounds.unseen.allowed(setup_time) + std::fabs(slope) * slew_allowed;
        std::printf("%s launch: launch %.2f ps, driver stage %.2f ps, setup %.2f ps at D slew %.2f ps, slope %.3f, "
                    "sum %.2f ps\n",
                    rising ? "rising" : "falling", figures.launch_delay * 1e12, figures.driver_stage * 1e12,
                    setup_time * 1e12, figures.d_slew * 1e12, slope, sum * 1e12);
        worst = std::max(worst, sum);
    }
    EXPECT_LE(worst, bounds.setup_slack_flop.floor);
    EXPECT_GT(2 * worst, bounds.setup_slack_flop.floor);
}
