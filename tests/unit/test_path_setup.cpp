// Path setup decks: the slack from hand lines and their refusals, the CI path's setup in ngspice
// against the committed Liberty's table, and failing trials that print no error.
#include "path/setup.hpp"

#include "characterize/cell.hpp"
#include "kit/error.hpp"
#include "liberty/cells.hpp"
#include "path/deck.hpp"
#include "spice/deck.hpp"
#include "wire/family.hpp"
#include "wire/ladder.hpp"

#include "temporary_folder.hpp"
#include "typical_setup.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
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

Path path_of(double length_um, bool twin = false)
{
    Path path;
    path.driver = "sg13g2_buf_4";
    path.launch_pins = flop_pins(read_cell("cells/sg13g2_dfrbp_1.toml"));
    path.capture_pins = path.launch_pins;
    if (twin)
        path.twin = true;
    else
        path.wire = ladder_of(metal5(), length_um);
    return path;
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// The lines of one rising point whose trials pass from star on, as the deck prints them
std::string hand_lines(const BisectionPlan& plan, double star)
{
    std::string out =
        "HP arrival 0 segments=50 rseg=2.575 cseg=4.4415e-16 state=0.001 clk=3.0833e-09 clklo=3.07e-09 "
        "clkhi=3.0967e-09 pin=3.3743e-09 pinlo=3.3589e-09 pinhi=3.3967e-09 pindir=1 pinend=1.2\n";
    PointSearch search(plan, 0, {0.0});
    for (int n = 0; search.searching(); ++n) {
        double x = search.x();
        bool pass = x >= star;
        out += "HC try 0 " + std::to_string(n) + " x=" + number(x) + " qpre=0 qend=" + (pass ? "1.2" : "0") +
               " qext=0" + (pass ? " delay=1.5e-10 settle=1.7e-10" : "") + " pass=" + (pass ? "1" : "0") + "\n";
        search.record(pass);
    }
    double xpass = search.pass_end();
    return out + "HC answer 0 x=" + number(xpass) + "\n";
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    if (at == std::string::npos)
        fail("no '" + from + "' in the text");
    return text.replace(at, from.size(), to);
}

std::string failure_of(const std::string& lines, const BisectionPlan& plan, const Path& path)
{
    static const LibertyHeader header = typical_setup().header;
    try {
        read_path_setup(lines, plan, header, 1.2, {path}, true, "hand");
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

// The CI path sg13g2_buf_4 on 250 um of metal5: its setup decks and its path deck, run once
struct CiSetup {
    Path path = path_of(250);
    PathSetupJobs searches;
    std::vector<SpiceResult> results;
    PathTiming timing;
    long transients = 0;

    CiSetup()
    {
        CharacterizeSetup setup = typical_setup();
        Plan plan = read_plan("plans/ci.toml");
        searches = path_setup_jobs(setup, {path}, plan.paths.clock_slew, plan.paths.segments);
        PointDecks deck = path_deck_jobs(setup, {path}, plan.paths.clock_slew, plan.paths.segments);
        std::vector<SpiceJob> jobs = searches.jobs;
        jobs.push_back(deck.jobs.at(0));
        TemporaryFolder folder;
        SpiceRunner runner(setup.kit, folder.path.string(), 2);
        results = runner.run(jobs);
        require_ok(results);
        timing = path_timing(results.back().points.at(0), setup.header, setup.vdd, path, "path deck");
        results.pop_back();
        transients = runner.counts().transients_started;
    }
};

const CiSetup& ci_setup()
{
    static const CiSetup run;
    return run;
}

}  // namespace

// The slack is the period less the latest failing capture edge, which is the setup deck's arrival
// (capture pin 50% less launch clock 50%) plus the last failing setup of the bisection.
TEST(PathSetup, SlackOfHandLines)
{
    CharacterizeSetup setup = typical_setup();
    BisectionPlan plan = path_setup_plan(setup, 1, true);
    ASSERT_DOUBLE_EQ(plan.lows[0], -100e-12);
    ASSERT_DOUBLE_EQ(plan.width, 500e-12);
    ASSERT_EQ(plan.trial_limit(), 19);
    ASSERT_EQ(plan.neighbours.at(0).along, -1);
    ASSERT_DOUBLE_EQ(plan.reference_x, 2e-9);

    Path path = path_of(250);
    std::vector<PathSetup> found = read_path_setup(hand_lines(plan, 120.3e-12), plan, setup.header, 1.2, {path}, true,
                                                   "hand");
    ASSERT_EQ(found.size(), 1u);
    const PathSetup& rise = found[0];
    // the grid of 500 ps / 1024 from -100 ps: 452 steps pass and 451 fail
    double step = 500e-12 / 1024;
    EXPECT_NEAR(rise.setup, -100e-12 + 452 * step, 1e-18);
    EXPECT_NEAR(rise.failing, -100e-12 + 451 * step, 1e-18);
    EXPECT_NEAR(rise.arrival, 3.3743e-9 - 3.0833e-9, 1e-18);
    EXPECT_NEAR(rise.d_slew, 3.3967e-9 - 3.3589e-9, 1e-18);
    EXPECT_NEAR(rise.clock_slew, 3.0967e-9 - 3.07e-9, 1e-18);
    EXPECT_NEAR(rise.reference_delay, 150e-12, 1e-18);
    EXPECT_NEAR(rise.latest_failing_edge(), 291e-12 + 120.21484375e-12, 1e-18);
    EXPECT_NEAR(rise.slack(2e-9), 2e-9 - 291e-12 - 120.21484375e-12, 1e-18);
}

TEST(PathSetup, RefusesWrongOrMissingArrival)
{
    BisectionPlan plan = path_setup_plan(typical_setup(), 1, true);
    Path path = path_of(250);
    std::string lines = hand_lines(plan, 120.3e-12);
    EXPECT_EQ(failure_of(lines, plan, path), "");

    std::string arrival = lines.substr(0, lines.find('\n') + 1);
    EXPECT_NE(failure_of(lines.substr(arrival.size()), plan, path).find("no arrival line"), std::string::npos);
    EXPECT_NE(failure_of(arrival + lines, plan, path).find("second arrival"), std::string::npos);
    EXPECT_NE(failure_of(lines, plan, path_of(251)).find("does not match the path's wire"), std::string::npos);
    EXPECT_NE(failure_of(lines, plan, path_of(0, true)).find("does not match the path's wire"), std::string::npos);

    // the old value within 10% of VDD passes, just past it fails
    EXPECT_EQ(failure_of(replaced(lines, "state=0.001", "state=0.119"), plan, path), "");
    EXPECT_NE(failure_of(replaced(lines, "state=0.001", "state=0.121"), plan, path).find("before the launch edge"),
              std::string::npos);
    EXPECT_NE(failure_of(replaced(lines, "pindir=1", "pindir=-1"), plan, path).find("crosses against the launch"),
              std::string::npos);
    EXPECT_EQ(failure_of(replaced(lines, "pinend=1.2", "pinend=1.1881"), plan, path), "");
    EXPECT_NE(failure_of(replaced(lines, "pinend=1.2", "pinend=1.1879"), plan, path).find("not within 1%"),
              std::string::npos);

    EXPECT_NE(failure_of(replaced(lines, "pin=3.3743e-09", "pin=3.37.43e-09"), plan, path).find("garbled value pin"),
              std::string::npos);
    EXPECT_NE(failure_of(replaced(lines, " pinend=1.2", ""), plan, path).find("match no form"), std::string::npos);
    EXPECT_NE(failure_of(replaced(lines, "HC answer 0", "HC answer 1"), plan, path).find("not one of the deck's"),
              std::string::npos);
}

TEST(PathSetup, DeckOfTheCiPair)
{
    CharacterizeSetup setup = typical_setup();
    Path path = path_of(250);
    Path twin = path_of(0, true);
    std::string deck = path_setup_deck(setup, {path, path_of(1000)}, 40e-12, 50, false);
    EXPECT_EQ(deck.rfind("* headtail path setup: sg13g2_dfrbp_1 into sg13g2_buf_4 through 50 pi segments of metal5 "
                         "into D of sg13g2_dfrbp_1 at typ_1p20V_25C, falling launch\n",
                         0),
              0u)
        << deck.substr(0, 200);
    EXPECT_NE(deck.find("\nvjoin lq q 0\nxdriver drive q vdd vss sg13g2_buf_4\n"), std::string::npos);
    EXPECT_NE(deck.find("\nxcapture cq cqn cclk pin vdd vdd vss sg13g2_dfrbp_1\n"), std::string::npos);
    EXPECT_NE(deck.find("\n.param tl={tl2} tcp="), std::string::npos);
    EXPECT_NE(deck.find("compose pt_lo values (-1e-10) (-1e-10) 0"), std::string::npos);
    EXPECT_NE(deck.find("let ntrial = 19"), std::string::npos);
    EXPECT_NE(deck.find("meas tran qext max v(cq)"), std::string::npos);
    EXPECT_EQ(deck.find("{{"), std::string::npos);
    EXPECT_THROW(path_setup_deck(setup, {path, twin}, 40e-12, 50, true), Error);

    // the path deck's circuit, but for the capture flop's clock node and the control block
    std::string circuit = path_circuit_values(setup, {path}, 40e-12, 50, "clk").at("circuit");
    std::string setup_circuit = path_circuit_values(setup, {path}, 40e-12, 50, "cclk").at("circuit");
    EXPECT_NE(path_deck(setup, {path}, 40e-12, 50).find(circuit), std::string::npos);
    EXPECT_NE(path_setup_deck(setup, {path}, 40e-12, 50, true).find(setup_circuit), std::string::npos);
    EXPECT_EQ(replaced(setup_circuit, "cq cqn cclk pin", "cq cqn clk pin"), circuit);

    PathSetupJobs jobs = path_setup_jobs(setup, {path, twin, path_of(1000)}, 40e-12, 50);
    ASSERT_EQ(jobs.jobs.size(), 4u);
    EXPECT_EQ(jobs.jobs[0].name, "setup/rise/sg13g2_dfrbp_1/sg13g2_buf_4/metal5/50_segments/sg13g2_dfrbp_1");
    EXPECT_EQ(jobs.jobs[3].name, "setup/fall/sg13g2_dfrbp_1/sg13g2_buf_4/twin/sg13g2_dfrbp_1");
    EXPECT_EQ(jobs.jobs[1].transients, 13 + 7 + 2);
    EXPECT_EQ(jobs.jobs[2].transients, 14);
    EXPECT_EQ(jobs.rising, (std::vector<bool>{true, false, true, false}));
}

// The second simulation: the setup that the path's own deck finds at the capture flop against the
// setup_rising table of the committed Liberty, written by the characteriser from ramps, at the D and
// clock slews that the deck measured. A setup twice too long, or one referred to the launch edge
// instead of the capture pin's crossing, must miss.
TEST(PathSetup, CiPathAgainstTheLibertyTable)
{
    const CiSetup& run = ci_setup();
    CharacterizeSetup setup = typical_setup();
    const Bound& bound = setup.bounds.constraint_unseen;
    EXPECT_EQ(run.transients, 2 * 14 + 1);

    for (size_t j = 0; j < run.searches.jobs.size(); ++j) {
        bool rising = run.searches.rising[j];
        const char* edge = rising ? "rise" : "fall";
        PathSetup found = read_path_setup(run.results[j].lines, run.searches.plans[j], setup.header, setup.vdd,
                                          {run.path}, rising, "ci")
                              .at(0);
        const PathFigures& deck = rising ? run.timing.rise : run.timing.fall;
        Table2D table = read_constraint_table("liberty/headtail_typ_1p20V_25C.lib", "sg13g2_dfrbp_1", "D", "CLK",
                                              "setup_rising", rising ? "rise_constraint" : "fall_constraint");
        double expected = table.interpolate(found.d_slew, found.clock_slew);
        std::printf("%s: arrival %.2f ps (path deck %.2f ps), D slew %.2f ps (path deck %.2f ps), clock slew %.2f ps, "
                    "setup %.2f ps against the table's %.2f ps, slack %.2f ps\n",
                    edge, found.arrival * 1e12, deck.arrival * 1e12, found.d_slew * 1e12, deck.d_slew * 1e12,
                    found.clock_slew * 1e12, found.setup * 1e12, expected * 1e12, found.slack(2e-9) * 1e12);

        // the same circuit as the path deck up to the capture edge
        EXPECT_NEAR(found.arrival, deck.arrival, 0.5e-12) << edge;
        EXPECT_NEAR(found.d_slew, deck.d_slew, 0.5e-12) << edge;
        EXPECT_NEAR(found.clock_slew, 40e-12, 0.01e-12) << edge;

        EXPECT_TRUE(bound.holds(found.setup, expected)) << edge;
        EXPECT_FALSE(bound.holds(2 * found.setup, expected)) << edge;
        EXPECT_FALSE(bound.holds(found.arrival + found.setup, expected)) << edge;
        EXPECT_NEAR(found.setup - found.failing, 500e-12 / 1024, 1e-18) << edge;
    }
}

// Failing trials print no Error or failed line, so the runner, which refuses any such line, passes
// both decks. A trial whose Q never takes the new value is judged from Q's levels alone and measures
// no crossing, and one that takes it too late is timed and fails on its clock-to-Q.
TEST(PathSetup, FailingTrialsPrintNoError)
{
    const CiSetup& run = ci_setup();
    for (size_t j = 0; j < run.searches.jobs.size(); ++j) {
        const std::string& name = run.searches.jobs[j].name;
        ASSERT_TRUE(run.results[j].ok) << run.results[j].error;
        EXPECT_FALSE(run.results[j].from_cache);
        auto points = read_bisection(run.results[j].lines, run.searches.plans[j], name);
        const std::vector<Trial>& trials = points.at(0).trials;
        int untimed = 0, late = 0;
        for (const Trial& trial : trials) {
            if (trial.pass)
                continue;
            if (trial.timed) {
                ++late;
                EXPECT_GT(trial.delay, 1.1 * trials.at(0).delay) << name << " trial " << trial.n;
            } else {
                ++untimed;
            }
        }
        std::printf("%s: %d trials fail without crossings and %d on their clock-to-Q\n", name.c_str(), untimed, late);
        EXPECT_FALSE(trials.at(2).pass) << name;
        EXPECT_FALSE(trials.at(2).timed) << name;
        EXPECT_GE(untimed, 1) << name;
    }
}

// A deck whose failing trials do run a crossing measure prints Error and failed, and the run fails.
TEST(PathSetup, FailedMeasureStillFailsTheRun)
{
    CharacterizeSetup setup = typical_setup();
    Path twin = path_of(0, true);
    PathSetupJobs jobs = path_setup_jobs(setup, {twin}, 40e-12, 50);
    SpiceJob job = jobs.jobs.at(0);
    job.deck = replaced(job.deck, "    meas tran qend find v(cq) at=$&tlast\n",
                        "    meas tran qend find v(cq) at=$&tlast\n"
                        "    meas tran tcross when v(cq)=0.6 cross=last td=$&tedge\n");
    TemporaryFolder folder;
    SpiceRunner runner(setup.kit, folder.path.string(), 1);
    auto results = runner.run({job});
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("ngspice reported: Error"), std::string::npos) << results[0].error;
    EXPECT_EQ(runner.counts().decks_failed, 1);
}
