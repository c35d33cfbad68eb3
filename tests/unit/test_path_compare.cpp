// Path figures of OpenSTA against ngspice: bounds, the wire delay from the twins, directions, verdicts.
#include "kit/error.hpp"
#include "path/compare.hpp"
#include "report/bounds.hpp"
#include "report/listing.hpp"
#include "report/pending.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

using namespace headtail;

namespace {

Bounds bounds()
{
    Bounds b;
    b.stage_delay = {5, 2e-12};
    b.stage_slew = {5, 2e-12};
    b.arrival = {10, 0};
    b.setup_slack_flop = {0, 28e-12};
    b.constraint_unseen = {5, 2e-12};
    b.delay_calculator = "dmp_ceff_elmore";
    return b;
}

Path path_of(double length_um, bool twin = false)
{
    Path path;
    path.driver = "sg13g2_buf_4";
    path.twin = twin;
    if (!twin) {
        path.wire.family = "metal5";
        path.wire.length_um = length_um;
    }
    return path;
}

// A consistent edge: arrival = launch + driver stage, driver stage = driver delay + net delay
PathFigures edge(double launch, double driver, double net, int direction)
{
    PathFigures f;
    f.launch_delay = launch;
    f.driver_delay = driver;
    f.net_delay = net;
    f.driver_stage = driver + net;
    f.arrival = launch + driver + net;
    f.q_slew = 40e-12;
    f.d_slew = 60e-12;
    f.driver_slew = 50e-12;
    f.q_direction = f.driver_direction = f.d_direction = direction;
    f.setup_time = 120e-12;
    f.capture_edge = 2e-9;
    f.setup_slack = f.capture_edge - f.setup_time - f.arrival;
    return f;
}

PathTiming timing(const Path& path, double launch, double driver, double net)
{
    return {path.name(), edge(launch, driver, net, 1), edge(launch, driver, net, -1)};
}

const PathFigureComparison& row_of(const PathComparison& comparison, const std::string& path, const std::string& edge,
                                   const std::string& figure)
{
    for (const PathFigureComparison& row : comparison.figures)
        if (row.path == path && row.edge == edge && row.figure == figure)
            return row;
    throw std::runtime_error("no row " + path + " " + edge + " " + figure);
}

struct Pair {
    std::vector<Path> paths{path_of(250), path_of(0, true)};
    std::map<std::string, PathTiming> ngspice, sta;
    Pair()
    {
        for (auto* side : {&ngspice, &sta}) {
            (*side)[paths[0].name()] = timing(paths[0], 200e-12, 100e-12, 20e-12);
            (*side)[paths[1].name()] = timing(paths[1], 200e-12, 90e-12, 0);
        }
    }
    PathComparison compare() const { return compare_paths(paths, ngspice, sta, "dmp_ceff_elmore", bounds()); }
};

}  // namespace

TEST(ComparePaths, EqualSidesHoldOnEveryFigure)
{
    Pair pair;
    PathComparison comparison = pair.compare();
    // eleven figures on each edge of the wired path, ten on the twin's
    EXPECT_EQ(comparison.figures.size(), 2u * 11u + 2u * 10u);
    for (const PathFigureComparison& row : comparison.figures)
        EXPECT_TRUE(row.holds()) << row.path << " " << row.edge << " " << row.figure;
    for (const PathVerdict& verdict : path_verdicts(comparison, pair.paths)) {
        EXPECT_TRUE(verdict.holds);
        EXPECT_TRUE(verdict.arrival_holds);
        EXPECT_TRUE(verdict.slack_holds);
    }
}

// R1: the wire delay is the arrival less the twin's on each side, not the net delay
TEST(ComparePaths, WireDelayFromTheTwinsOnBothSides)
{
    Pair pair;
    std::string wired = pair.paths[0].name();
    std::string twin = pair.paths[1].name();
    // OpenSTA: the twin's driver is 5 ps faster, so the wire delay grows by 5 ps while the net delay stays
    pair.sta[twin].rise.arrival -= 5e-12;
    PathComparison comparison = pair.compare();
    const PathFigureComparison& rise = row_of(comparison, wired, "rise", "wire_delay");
    EXPECT_NEAR(rise.ngspice, 30e-12, 1e-18);   // 320 - 290 ps
    EXPECT_NEAR(rise.sta, 35e-12, 1e-18);
    EXPECT_NEAR(rise.error, 5e-12, 1e-18);
    EXPECT_FALSE(rise.holds());
    EXPECT_TRUE(row_of(comparison, wired, "fall", "wire_delay").holds());
    EXPECT_NEAR(row_of(comparison, wired, "rise", "net_delay").error, 0, 1e-18);

    // a wired path without its twin is refused
    pair.ngspice.erase(twin);
    std::vector<Path> alone{pair.paths[0]};
    EXPECT_THROW(compare_paths(alone, pair.ngspice, pair.sta, "dmp_ceff_elmore", bounds()), Error);
}

TEST(ComparePaths, ArrivalJustPastAndJustInsideTenPercent)
{
    Pair pair;
    std::string wired = pair.paths[0].name();
    // ngspice arrival 320 ps allows 32 ps
    pair.sta[wired].rise.arrival += 32.01e-12;
    pair.sta[wired].fall.arrival -= 31.99e-12;
    PathComparison comparison = pair.compare();
    EXPECT_FALSE(row_of(comparison, wired, "rise", "arrival").holds());
    EXPECT_TRUE(row_of(comparison, wired, "fall", "arrival").holds());
    EXPECT_TRUE(row_of(comparison, wired, "rise", "arrival").gate);
    EXPECT_FALSE(row_of(comparison, wired, "rise", "arrival").gated);

    auto verdicts = path_verdicts(comparison, pair.paths);
    EXPECT_FALSE(verdicts[0].arrival_holds);
    EXPECT_EQ(verdicts[0].arrival.edge, "rise");
    EXPECT_NE(verdicts[0].arrival_message().find("+32.01 ps"), std::string::npos) << verdicts[0].arrival_message();
}

TEST(ComparePaths, FloorTakesOverBelowFortyPicoseconds)
{
    Pair pair;
    std::string wired = pair.paths[0].name();
    // slew at Q of 40 ps: 5% is 2 ps, so the floor decides; 30 ps at the capture pin allows 2 ps, not 1.5
    for (auto* side : {&pair.ngspice, &pair.sta})
        (*side)[wired].rise.d_slew = 30e-12;
    pair.sta[wired].rise.d_slew += 1.99e-12;
    pair.sta[wired].fall.launch_delay += 10.01e-12;   // 5% of 200 ps is 10 ps
    PathComparison comparison = pair.compare();
    const PathFigureComparison& slew = row_of(comparison, wired, "rise", "d_slew");
    EXPECT_DOUBLE_EQ(slew.allowed, 2e-12);
    EXPECT_TRUE(slew.holds());
    EXPECT_DOUBLE_EQ(row_of(comparison, wired, "fall", "launch_delay").allowed, 10e-12);
    EXPECT_FALSE(row_of(comparison, wired, "fall", "launch_delay").holds());
}

TEST(ComparePaths, WorstPickedInEitherOrder)
{
    for (bool rise_first : {true, false}) {
        Pair pair;
        std::string wired = pair.paths[0].name();
        // 3 ps on a 100 ps driver stage (0.6 of 5 ps) against 8 ps on a 200 ps launch (0.8 of 10 ps)
        PathFigures& smaller = rise_first ? pair.sta[wired].rise : pair.sta[wired].fall;
        PathFigures& larger = rise_first ? pair.sta[wired].fall : pair.sta[wired].rise;
        smaller.driver_stage += 3e-12;
        larger.launch_delay += 8e-12;
        auto verdicts = path_verdicts(pair.compare(), pair.paths);
        EXPECT_TRUE(verdicts[0].holds);
        EXPECT_EQ(verdicts[0].worst.figure, "launch_delay") << rise_first;
        EXPECT_EQ(verdicts[0].worst.edge, rise_first ? "fall" : "rise");
    }
}

// R6: a crossing against the launch edge is a miss with its value, never a missing figure
TEST(ComparePaths, WrongDirectionMissesByValue)
{
    Pair pair;
    std::string wired = pair.paths[0].name();
    PathFigures& rise = pair.ngspice[wired].rise;
    rise.q_direction = -1;
    rise.driver_direction = -1;
    rise.d_direction = -1;
    PathComparison comparison = pair.compare();
    for (const char* figure : {"arrival", "launch_delay", "driver_stage", "q_slew", "d_slew", "wire_delay"}) {
        const PathFigureComparison& row = row_of(comparison, wired, "rise", figure);
        EXPECT_FALSE(row.holds()) << figure;
        EXPECT_NEAR(row.error, 0, 1e-18) << figure;
        EXPECT_TRUE(std::isinf(row.share())) << figure;
    }
    EXPECT_TRUE(row_of(comparison, wired, "fall", "launch_delay").holds());

    auto verdicts = path_verdicts(comparison, pair.paths);
    EXPECT_FALSE(verdicts[0].holds);
    EXPECT_FALSE(verdicts[0].arrival_holds);
    EXPECT_TRUE(verdicts[1].holds);
    std::string reason = verdicts[0].reason("ci-test");
    EXPECT_NE(reason.find("in ngspice Q crosses falling on a rising launch"), std::string::npos) << reason;
    EXPECT_NE(reason.find("(run ci-test)"), std::string::npos) << reason;
    EXPECT_EQ(verdicts[0].key, "path:sg13g2_dfrbp_1/sg13g2_buf_4/metal5/250um/sg13g2_dfrbp_1");
}

TEST(ComparePaths, MissingOrGarbledFiguresFail)
{
    {
        Pair pair;
        pair.sta.erase(pair.paths[0].name());
        EXPECT_THROW(pair.compare(), Error);
    }
    {
        Pair pair;
        pair.ngspice[pair.paths[1].name()].fall.d_slew = std::numeric_limits<double>::quiet_NaN();
        EXPECT_THROW(pair.compare(), Error);
    }
    {
        Pair pair;
        PathComparison comparison = pair.compare();
        comparison.figures.back().path = "unknown";
        EXPECT_THROW(path_verdicts(comparison, pair.paths), Error);
    }
    {
        Pair pair;
        PathComparison comparison = pair.compare();
        std::vector<Path> more = pair.paths;
        more.push_back(path_of(1000));
        EXPECT_THROW(path_verdicts(comparison, more), Error);
    }
}

// The slack is a gate like the arrival: never listed, and 28 ps whatever its size
TEST(ComparePaths, SetupSlackJustPastAndJustInsideTheBound)
{
    Pair pair;
    std::string wired = pair.paths[0].name();
    pair.sta[wired].rise.setup_slack += 28.01e-12;
    pair.sta[wired].fall.setup_slack -= 27.99e-12;
    PathComparison comparison = pair.compare();
    const PathFigureComparison& rise = row_of(comparison, wired, "rise", "setup_slack");
    EXPECT_DOUBLE_EQ(rise.allowed, 28e-12);
    EXPECT_FALSE(rise.holds());
    EXPECT_TRUE(rise.gate);
    EXPECT_FALSE(rise.gated);
    EXPECT_TRUE(row_of(comparison, wired, "fall", "setup_slack").holds());

    auto verdicts = path_verdicts(comparison, pair.paths);
    EXPECT_FALSE(verdicts[0].slack_holds);
    EXPECT_TRUE(verdicts[0].holds);
    EXPECT_TRUE(verdicts[0].arrival_holds);
    EXPECT_TRUE(verdicts[0].misses.empty());
    EXPECT_EQ(verdicts[0].slack.edge, "rise");
    EXPECT_NE(verdicts[0].slack_message().find("setup slack, rising launch"), std::string::npos)
        << verdicts[0].slack_message();
    EXPECT_NE(verdicts[0].slack_message().find("+28.01 ps with 28.00 ps allowed"), std::string::npos)
        << verdicts[0].slack_message();
    EXPECT_TRUE(verdicts[1].slack_holds);

    // the setup time is reported and judges nothing
    pair.sta[wired].rise.setup_slack -= 28.01e-12;
    pair.sta[wired].rise.setup_time += 50e-12;
    auto reported = path_verdicts(pair.compare(), pair.paths);
    EXPECT_TRUE(reported[0].slack_holds);
    EXPECT_TRUE(reported[0].holds);
}

TEST(ComparePaths, SetupSlackWorstPickedInEitherOrder)
{
    for (bool rise_first : {true, false}) {
        Pair pair;
        std::string wired = pair.paths[0].name();
        PathFigures& smaller = rise_first ? pair.sta[wired].rise : pair.sta[wired].fall;
        PathFigures& larger = rise_first ? pair.sta[wired].fall : pair.sta[wired].rise;
        smaller.setup_slack += 10e-12;
        larger.setup_slack -= 20e-12;
        auto verdicts = path_verdicts(pair.compare(), pair.paths);
        EXPECT_TRUE(verdicts[0].slack_holds);
        EXPECT_EQ(verdicts[0].slack.edge, rise_first ? "fall" : "rise");
        EXPECT_NEAR(verdicts[0].slack.error, -20e-12, 1e-18);
    }
}

// A setup deck that failed leaves NaN, which stands as a missing slack and fails the gate by name
TEST(ComparePaths, MissingSetupSlackFails)
{
    double nan = std::numeric_limits<double>::quiet_NaN();
    for (bool spice_side : {true, false}) {
        Pair pair;
        std::string twin = pair.paths[1].name();
        (spice_side ? pair.ngspice : pair.sta)[twin].fall.setup_slack = nan;
        PathComparison comparison = pair.compare();
        const PathFigureComparison& row = row_of(comparison, twin, "fall", "setup_slack");
        EXPECT_FALSE(row.holds());
        EXPECT_TRUE(std::isinf(row.share()));
        EXPECT_EQ(error_text(row), "missing MISS");
        auto verdicts = path_verdicts(comparison, pair.paths);
        EXPECT_TRUE(verdicts[0].slack_holds);
        EXPECT_FALSE(verdicts[1].slack_holds);
        std::string message = verdicts[1].slack_message();
        EXPECT_NE(message.find(spice_side ? "has no ngspice figure" : "has no OpenSTA figure"), std::string::npos)
            << message;
    }

    // an infinite slack is no figure either
    Pair pair;
    pair.ngspice[pair.paths[0].name()].rise.setup_slack = std::numeric_limits<double>::infinity();
    EXPECT_FALSE(path_verdicts(pair.compare(), pair.paths)[0].slack_holds);
}

// A listed path must miss exactly what its row names, so a new miss on a listed path still fails.
TEST(ComparePaths, ListedRowNamesEveryMissingFigure)
{
    Pair pair;
    std::string wired = pair.paths[0].name();
    pair.sta[wired].rise.q_slew += 3e-12;
    pair.sta[wired].fall.q_slew += 3e-12;
    PathVerdict verdict = path_verdicts(pair.compare(), pair.paths)[0];
    ASSERT_EQ(verdict.misses, (std::vector<std::string>{"q_slew/rise", "q_slew/fall"}));
    std::string reason = verdict.reason("full-test");
    EXPECT_EQ(reason.substr(0, 35), "misses q_slew/rise q_slew/fall; wor");
    auto rows = parse_pending(verdict.key + "  " + reason + "\n", "signoff/pending");
    auto judge = [&](const PathVerdict& now) {
        return check_listing({now.item("full-now")}, rows, "path", path_key_pattern, "signoff/pending");
    };
    EXPECT_TRUE(judge(verdict).passes());

    // the launch stage now misses as well, by a wrong direction
    pair.ngspice[wired].rise.q_direction = -1;
    ListingCheck faulted = judge(path_verdicts(pair.compare(), pair.paths)[0]);
    ASSERT_EQ(faulted.messages.size(), 1u);
    EXPECT_NE(faulted.messages[0].find("misses driver_stage/rise launch_delay/rise, which its row does not name (an "
                                       "unlisted miss)"),
              std::string::npos)
        << faulted.messages[0];

    // one of the listed figures holds again
    Pair healed;
    healed.sta[wired].rise.q_slew += 3e-12;
    ListingCheck fewer = judge(path_verdicts(healed.compare(), healed.paths)[0]);
    ASSERT_EQ(fewer.messages.size(), 1u);
    EXPECT_NE(fewer.messages[0].find("holds on q_slew/fall, which its row names (a stale row)"), std::string::npos)
        << fewer.messages[0];

    // a row that names no figures is refused
    EXPECT_THROW(named_misses(verdict.key, "misses the stage bound: slew at Q"), Error);
    EXPECT_THROW(named_misses(verdict.key, "misses ; worst: slew at Q"), Error);
}
