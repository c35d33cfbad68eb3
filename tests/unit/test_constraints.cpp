#include "characterize/cell.hpp"
#include "characterize/combinational.hpp"
#include "characterize/constraints.hpp"
#include "characterize/grid.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"
#include "kit/spice_ports.hpp"
#include "plan/plan.hpp"
#include "spice/deck.hpp"
#include "spice/runner.hpp"

#include "temporary_folder.hpp"

#include "typical_setup.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace headtail;

namespace {

std::string failure_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no failure";
    return "";
}

// A plan of small windows for the parser: each point searches its whole 8 ps window down to 1 ps
// in 3 halvings, and may be widened twice.
BisectionPlan small_plan(std::vector<double> lows, bool timed = true)
{
    BisectionPlan plan;
    plan.lows = std::move(lows);
    plan.neighbours.assign(plan.lows.size(), Neighbours{});
    plan.width = 8e-12;
    plan.half = 2e-12;
    plan.resolution = 1.001e-12;
    plan.widenings = 2;
    plan.reference_x = 2e-9;
    plan.criterion.vold = 0;
    plan.criterion.vnew = 1.2;
    plan.criterion.vband = 0.12;
    plan.criterion.timed = timed;
    return plan;
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// The lines a correct deck prints for trials that pass where x reaches xstar of their point. A
// point whose search ends in an error prints its trials and no answer.
std::vector<std::string> bisection_lines(const BisectionPlan& plan, const std::vector<double>& stars)
{
    std::vector<std::string> lines;
    const Criterion& c = plan.criterion;
    std::vector<double> answers(plan.lows.size(), 0.0);
    for (size_t k = 0; k < plan.lows.size(); ++k) {
        PointSearch search(plan, k, answers);
        std::string error;
        for (int n = 0; search.searching(); ++n) {
            double x = search.x();
            bool pass = x >= stars[k];
            double qend = pass ? c.vnew : c.vold;
            std::string line = "HC try " + std::to_string(k) + " " + std::to_string(n) + " x=" + number(x) +
                               " qpre=" + number(c.vold) + " qend=" + number(qend) + " qext=" + number(qend);
            if (pass && c.timed)
                line += " delay=1e-10 settle=1.2e-10";
            line += std::string(" pass=") + (pass ? "1" : "0");
            lines.push_back(line);
            error = search.record(pass);
        }
        if (error.empty())
            lines.push_back("HC answer " + std::to_string(k) + " x=" + number(search.pass_end()));
        answers[k] = search.pass_end();
    }
    return lines;
}

std::string joined(const std::vector<std::string>& lines)
{
    std::string out;
    for (const std::string& line : lines)
        out += line + "\n";
    return out;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    if (at == std::string::npos)
        fail("no '" + from + "' in the text");
    return text.replace(at, from.size(), to);
}

std::string read_failure(const std::string& lines, const BisectionPlan& plan)
{
    return failure_of([&] { read_bisection(lines, plan, "deck.log"); });
}


// The synthetic deck: the product's control text around trials decided by x alone.
std::string synthetic_deck(const BisectionPlan& plan, const std::vector<double>& stars, bool by_delay)
{
    std::vector<std::pair<double, double>> slews(plan.lows.size(), {1e-12, 1e-12});
    std::string star_values;
    for (double star : stars)
        star_values += "(" + spice_number(star) + ") ";
    BisectionParts parts;
    parts.declarations = "compose pt_star values " + star_values + "0\nlet xstar = 0\nlet tc = 0\nlet tpre = 0\n"
                         "let by_delay = " + std::string(by_delay ? "1" : "0");
    parts.point = "  let xstar = pt_star[k]";
    parts.transient =
        "    alterparam x = $&x\n"
        "    reset\n"
        "    op\n"
        "    let qpre = vold\n"
        "    let qend = vold + (vnew - vold) * ((x ge xstar) or by_delay)";
    parts.extreme = "      let qext = qend";
    parts.crossings = "      let delay = 1e-10 + 5e-11 * (x lt xstar) * by_delay\n      let settle = 1.2e-10";
    return render_template_file("tests/cases/constraints/synthetic.sp",
                                {{"bisection", bisection_control("decks", plan, slews, parts)}});
}

// windows of the constraint decks' width, centred on zero, each point predicted from the one before
BisectionPlan synthetic_plan(size_t points)
{
    BisectionPlan plan;
    plan.lows.assign(points, -bracket_width() / 2);
    plan.neighbours = chain_neighbours(points);
    plan.width = bracket_width();
    plan.half = bracket_half();
    plan.resolution = bisection_resolution();
    plan.widenings = bracket_widenings();
    plan.reference_x = 2e-9;
    plan.criterion.vold = 0;
    plan.criterion.vnew = 1.2;
    plan.criterion.vband = 0.12;
    return plan;
}

// The same plan with every point searching its whole window
BisectionPlan whole_window_plan(size_t points)
{
    BisectionPlan plan = synthetic_plan(points);
    plan.neighbours.assign(points, Neighbours{});
    return plan;
}

// smallest point of the whole window's lattice at or above star
double grid_answer(const BisectionPlan& plan, size_t k, double star)
{
    double step = plan.width / 1024;
    double lo = plan.lows[k];
    return lo + std::ceil((star - lo) / step - 1e-9) * step;
}

struct Wave {
    std::vector<double> time, value;
};

Wave read_wave(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        fail("no waveform file " + path);
    Wave wave;
    double t, v;
    while (in >> t >> v) {
        wave.time.push_back(t);
        wave.value.push_back(v);
    }
    if (wave.time.size() < 100)
        fail("waveform file " + path + " holds " + std::to_string(wave.time.size()) + " samples");
    return wave;
}

double value_at(const Wave& wave, double t)
{
    size_t i = 1;
    while (i + 1 < wave.time.size() && wave.time[i] < t)
        ++i;
    double share = (t - wave.time[i - 1]) / (wave.time[i] - wave.time[i - 1]);
    return wave.value[i - 1] + share * (wave.value[i] - wave.value[i - 1]);
}

// last crossing of level after from, interpolated between samples; fails where there is none
double last_crossing(const Wave& wave, double level, double from)
{
    double found = -1;
    for (size_t i = 1; i < wave.time.size(); ++i) {
        if (wave.time[i] <= from)
            continue;
        double a = wave.value[i - 1] - level, b = wave.value[i] - level;
        if ((a < 0) != (b < 0))
            found = wave.time[i - 1] + a / (a - b) * (wave.time[i] - wave.time[i - 1]);
    }
    if (found < 0)
        fail("no crossing of " + std::to_string(level) + " V");
    return found;
}

}  // namespace

// slews and sweeps

TEST(ConstraintSlews, FirstAndThreeLastOfTheFirstIndex)
{
    auto slews = constraint_slews(geometric_index(5e-12, 2, 200e-12));
    ASSERT_EQ(slews.size(), 4u);
    EXPECT_DOUBLE_EQ(slews[0], 5e-12);
    EXPECT_DOUBLE_EQ(slews[1], 80e-12);
    EXPECT_DOUBLE_EQ(slews[2], 160e-12);
    EXPECT_DOUBLE_EQ(slews[3], 320e-12);
    EXPECT_EQ(constraint_slews({5e-12, 10e-12, 20e-12, 40e-12}).size(), 4u);
}

TEST(ConstraintSlews, ShortIndexThrows)
{
    EXPECT_NE(failure_of([] { constraint_slews({5e-12, 10e-12, 20e-12}); }).find("holds only 3"), std::string::npos);
    EXPECT_NE(failure_of([] { constraint_slews({5e-12}); }).find("holds only 1"), std::string::npos);
}

TEST(ConstraintSweeps, FlopHasFourteenSweeps)
{
    CellDescription cell = read_cell("cells/sg13g2_dfrbp_1.toml");
    auto sweeps = constraint_sweeps(cell);
    ASSERT_EQ(sweeps.size(), 14u);
    EXPECT_EQ(sweeps[0].name(), "setup_rising D rise");
    EXPECT_EQ(sweeps[1].name(), "setup_rising D fall");
    EXPECT_EQ(sweeps[2].name(), "hold_rising D rise");
    EXPECT_EQ(sweeps[4].name(), "recovery_rising RESET_B rise");
    EXPECT_EQ(sweeps[5].name(), "recovery_rising RESET_B rise, CLK held low");
    EXPECT_EQ(sweeps[6].name(), "removal_rising RESET_B rise");
    EXPECT_EQ(sweeps[7].name(), "removal_rising RESET_B rise, CLK held low");
    EXPECT_FALSE(sweeps[6].clock_held_low);
    EXPECT_TRUE(sweeps[7].clock_held_low);
    EXPECT_EQ(sweeps[8].name(), "min_pulse_width CLK high, Q rise");
    EXPECT_EQ(sweeps[11].name(), "min_pulse_width CLK low, Q fall");
    EXPECT_EQ(sweeps[12].name(), "min_pulse_width RESET_B low");
    EXPECT_EQ(sweeps[13].name(), "min_pulse_width RESET_B low, CLK high");
    EXPECT_TRUE(sweeps[13].clock_high);
}

TEST(ConstraintSweeps, UnknownConstraintPinThrows)
{
    CellDescription cell = read_cell("cells/sg13g2_dfrbp_1.toml");
    cell.constraints.push_back({"setup_rising", "RESET_B", "CLK", {{}}});
    EXPECT_NE(failure_of([&] { constraint_sweeps(cell); }).find("no stimulus for setup_rising of pin RESET_B"),
              std::string::npos);
    cell = read_cell("cells/sg13g2_dfrbp_1.toml");
    cell.pulses.push_back({"D", "high"});
    EXPECT_NE(failure_of([&] { constraint_sweeps(cell); }).find("no stimulus for a high pulse of pin D"), std::string::npos);
    cell = read_cell("cells/sg13g2_dfrbp_1.toml");
    cell.roles.reset();
    EXPECT_NE(failure_of([&] { constraint_sweeps(cell); }).find("no pin roles"), std::string::npos);
}

TEST(Criterion, LevelsOfEverySweep)
{
    CellDescription cell = read_cell("cells/sg13g2_dfrbp_1.toml");
    auto sweeps = constraint_sweeps(cell);
    // old and new level of Q, timed, extreme, settled window, in the order of FlopHasFourteenSweeps
    struct Expected {
        double vold, vnew;
        bool timed, extreme, settled;
    };
    std::vector<Expected> expected{
        {0, 1.2, true, false, false},   {1.2, 0, true, false, false},  {1.2, 0, true, true, true},
        {0, 1.2, true, true, true},     {0, 1.2, true, false, false},  {0, 1.2, true, false, false},
        {0, 0, false, true, false},     {0, 0, false, true, false},    {0, 1.2, true, true, true},
        {1.2, 0, true, true, true},     {0, 1.2, true, true, true},    {1.2, 0, true, true, true},
        {1.2, 0, true, true, true},     {1.2, 0, true, true, true},
    };
    ASSERT_EQ(sweeps.size(), expected.size());
    for (size_t i = 0; i < sweeps.size(); ++i) {
        Criterion c = criterion_of(sweeps[i], 1.2);
        EXPECT_EQ(c.vold, expected[i].vold) << sweeps[i].name();
        EXPECT_EQ(c.vnew, expected[i].vnew) << sweeps[i].name();
        EXPECT_EQ(c.timed, expected[i].timed) << sweeps[i].name();
        EXPECT_EQ(c.use_extreme, expected[i].extreme) << sweeps[i].name();
        EXPECT_EQ(c.settled_window, expected[i].settled) << sweeps[i].name();
        EXPECT_NEAR(c.vband, 0.12, 1e-15);
        EXPECT_NEAR(c.limit, 1.1, 1e-15);
    }
}

TEST(ConstraintDeck, EverySweepRenders)
{
    CharacterizeSetup setup = typical_setup();
    CellDescription cell = read_cell("cells/sg13g2_dfrbp_1.toml");
    for (const ConstraintSweep& sweep : constraint_sweeps(cell)) {
        std::vector<std::pair<double, double>> points{{20e-12, 20e-12}, {80e-12, 80e-12}};
        BisectionPlan plan = constraint_plan(setup, sweep, points, chain_neighbours(2));
        std::string deck = constraint_deck(setup, cell, sweep, points, plan, 8e-12);
        EXPECT_EQ(deck.rfind("* headtail constraint bisection: sg13g2_dfrbp_1 " + sweep.name(), 0), 0u) << deck;
        EXPECT_NE(deck.find("set num_threads=1"), std::string::npos);
        EXPECT_NE(deck.find("destroy all"), std::string::npos);
        EXPECT_NE(deck.find("compose pt_lo values"), std::string::npos);
        EXPECT_NE(deck.find("compose pt_na values (-1) (0) 0"), std::string::npos);
        EXPECT_NE(deck.find("let tmax = 8e-12"), std::string::npos);
        EXPECT_EQ(deck.find("{{"), std::string::npos);
        // the clear pulse with the clock high raises the clock again 1 ns before the pulse
        EXPECT_EQ(deck.find("{tedge-1n-trk/2} 0 {tedge-1n+trk/2} {vdd}") != std::string::npos, sweep.clock_high)
            << sweep.name();
        // a recovery or removal with the clock held low has no priming pulse
        bool primed = deck.find("vclk clk 0 pwl(0 0 {tprime-trk/2} 0 {tprime+trk/2} {vdd}") != std::string::npos;
        if (sweep.kind == SweepKind::recovery || sweep.kind == SweepKind::removal)
            EXPECT_EQ(primed, !sweep.clock_held_low) << sweep.name();
        else
            EXPECT_TRUE(primed || sweep.kind == SweepKind::clear_low) << sweep.name();
    }
}

TEST(ConstraintDeck, PulseAtTwoSlewsThrows)
{
    CharacterizeSetup setup = typical_setup();
    CellDescription cell = read_cell("cells/sg13g2_dfrbp_1.toml");
    ConstraintSweep pulse = constraint_sweeps(cell).back();
    BisectionPlan plan = constraint_plan(setup, pulse, {{20e-12, 80e-12}}, chain_neighbours(1));
    EXPECT_NE(failure_of([&] { constraint_deck(setup, cell, pulse, {{20e-12, 80e-12}}, plan, 4e-12); })
                  .find("pulsed pin's slew"),
              std::string::npos);
}

TEST(ConstraintDeck, BracketWiderThanOneNanosecondThrows)
{
    BisectionPlan plan = synthetic_plan(1);
    plan.width = 1.01e-9;
    EXPECT_NE(failure_of([&] { synthetic_deck(plan, {0}, false); }).find("at most 1 ns"), std::string::npos);
}

// verdict lines

TEST(ReadBisection, CompleteLogGivesLastPassingX)
{
    BisectionPlan plan = small_plan({0, 10e-12});
    // grid of 1 ps; the first point passes from 3.4 ps, the second from 10.5 ps
    auto points = read_bisection(joined(bisection_lines(plan, {3.4e-12, 10.5e-12})), plan, "deck.log");
    ASSERT_EQ(points.size(), 2u);
    EXPECT_NEAR(points[0].answer, 4e-12, 1e-24);
    EXPECT_NEAR(points[1].answer, 11e-12, 1e-24);
    EXPECT_NEAR(points[0].failing, 3e-12, 1e-24);
    EXPECT_NEAR(points[1].failing, 10e-12, 1e-24);
    ASSERT_EQ(points[0].trials.size(), 6u);
    EXPECT_TRUE(points[0].trials[0].timed);
    EXPECT_FALSE(points[0].trials[2].timed);
}

TEST(ReadBisection, MissingLineThrows)
{
    BisectionPlan plan = small_plan({0});
    auto lines = bisection_lines(plan, {3.4e-12});
    lines.erase(lines.begin() + 4);
    EXPECT_NE(read_failure(joined(lines), plan).find("point 0 has no trial 4, although its search goes on"),
              std::string::npos);

    lines = bisection_lines(plan, {3.4e-12});
    lines.pop_back();
    EXPECT_NE(read_failure(joined(lines), plan).find("point 0 has no answer"), std::string::npos);

    EXPECT_NE(read_failure("", plan).find("point 0 has no trial 0"), std::string::npos);
}

TEST(ReadBisection, GarbledNumberThrows)
{
    BisectionPlan plan = small_plan({0});
    std::string log = joined(bisection_lines(plan, {3.4e-12}));
    EXPECT_NE(read_failure(replaced(log, "qpre=0", "qpre=0.0.1"), plan).find("deck.log:1: garbled value qpre"),
              std::string::npos);
    EXPECT_NE(read_failure(replaced(log, "pass=1", "pass=yes"), plan).find("garbled value pass"), std::string::npos);
    EXPECT_NE(read_failure(replaced(log, "pass=1", "pass=0.5"), plan).find("verdict must be 0 or 1"), std::string::npos);
    EXPECT_NE(read_failure(replaced(log, " qext=", " qext "), plan).find("garbled field"), std::string::npos);
    EXPECT_NE(read_failure(replaced(log, " delay=1e-10 settle=1.2e-10", " delay=1e-10"), plan).find("match no form"),
              std::string::npos);
    EXPECT_NE(read_failure(replaced(log, "HC try 0 0", "HC try x 0"), plan).find("no valid index"), std::string::npos);
    EXPECT_NE(read_failure(replaced(log, "HC try 0 0", "HC tried 0 0"), plan).find("unknown kind"), std::string::npos);
}

TEST(ReadBisection, WrongCountThrows)
{
    BisectionPlan plan = small_plan({0});
    auto lines = bisection_lines(plan, {3.4e-12});
    auto more = lines;
    more.insert(more.begin() + 6, replaced(lines[3], "HC try 0 3", "HC try 0 8"));
    EXPECT_NE(read_failure(joined(more), plan).find("trial 8 past its 8 trials"), std::string::npos);
    more = lines;
    more.insert(more.begin() + 6, replaced(lines[3], "HC try 0 3", "HC try 0 6"));
    EXPECT_NE(read_failure(joined(more), plan).find("point 0 has a trial 6 after its search ended"), std::string::npos);

    more = lines;
    more.insert(more.begin() + 4, lines[3]);
    EXPECT_NE(read_failure(joined(more), plan).find("trial 3 of point 0 is printed twice"), std::string::npos);

    more = lines;
    more.push_back("HC answer 1 x=0");
    EXPECT_NE(read_failure(joined(more), plan).find("point 1 is not one of the deck's 1 points"), std::string::npos);

    more = lines;
    more.push_back(lines.back());
    EXPECT_NE(read_failure(joined(more), plan).find("second answer"), std::string::npos);

    // a deck with one halving more than the plan
    BisectionPlan longer = plan;
    longer.resolution = 0.5005e-12;
    EXPECT_NE(read_failure(joined(bisection_lines(longer, {3.4e-12})), plan).find("has a trial 6 after its search ended"),
              std::string::npos);
}

TEST(ReadBisection, WrongBracketVerdictsThrow)
{
    BisectionPlan plan = small_plan({0});
    // answer above the window: the pass end fails
    EXPECT_NE(read_failure(joined(bisection_lines(plan, {9e-12})), plan).find("point 0 fails at the pass end of its window"),
              std::string::npos);
    // answer below the window: the fail end passes
    EXPECT_NE(
        read_failure(joined(bisection_lines(plan, {-1e-12})), plan).find("point 0 passes at the fail end of its window"),
        std::string::npos);
    // a reference that fails
    EXPECT_NE(read_failure(joined(bisection_lines(plan, {3e-9})), plan).find("the reference of point 0 fails"),
              std::string::npos);
}

TEST(ReadBisection, AnswerThatIsNotTheLastPassingXThrows)
{
    BisectionPlan plan = small_plan({0});
    std::string log = joined(bisection_lines(plan, {3.4e-12}));
    EXPECT_NE(read_failure(replaced(log, "HC answer 0 x=4e-12", "HC answer 0 x=3e-12"), plan)
                  .find("answers 3.00 ps, which is not the pass end of its last bracket, 4.00 ps"),
              std::string::npos);
}

TEST(ReadBisection, WrongStateThrows)
{
    BisectionPlan plan = small_plan({0});
    std::string log = joined(bisection_lines(plan, {3.4e-12}));
    // trial 4 (x = 2 ps) fails and starts from the wrong level
    EXPECT_NE(read_failure(replaced(log, "HC try 0 4 x=2e-12 qpre=0", "HC try 0 4 x=2e-12 qpre=1.15"), plan)
                  .find("point 0 trial 4 starts from Q = 1.15 V before the edge, not 0 V"),
              std::string::npos);
    // just inside the band is no wrong state
    read_bisection(replaced(log, "HC try 0 4 x=2e-12 qpre=0", "HC try 0 4 x=2e-12 qpre=0.1199"), plan, "deck.log");
}

TEST(ReadBisection, VerdictAgainstItsFiguresThrows)
{
    BisectionPlan plan = small_plan({0});
    std::string log = joined(bisection_lines(plan, {3.4e-12}));
    // trial 4 ends at the old level but claims a pass
    EXPECT_NE(read_failure(replaced(log, "HC try 0 4 x=2e-12 qpre=0 qend=0 qext=0 pass=0",
                                    "HC try 0 4 x=2e-12 qpre=0 qend=0 qext=0 pass=1"),
                           plan)
                  .find("contradict"),
              std::string::npos);
    // trial 3 is 10% slower than the reference plus a little, yet passes
    EXPECT_NE(read_failure(replaced(log, "HC try 0 3 x=4e-12 qpre=0 qend=1.2 qext=1.2 delay=1e-10",
                                    "HC try 0 3 x=4e-12 qpre=0 qend=1.2 qext=1.2 delay=1.1002e-10"),
                           plan)
                  .find("trial 3 has the verdict pass=1, which its own figures contradict"),
              std::string::npos);
    // just inside 10% it passes
    read_bisection(replaced(log, "HC try 0 3 x=4e-12 qpre=0 qend=1.2 qext=1.2 delay=1e-10",
                            "HC try 0 3 x=4e-12 qpre=0 qend=1.2 qext=1.2 delay=1.0998e-10"),
                   plan, "deck.log");
    // crossings printed on a trial whose levels fail
    EXPECT_NE(read_failure(replaced(log, "HC try 0 4 x=2e-12 qpre=0 qend=0 qext=0 pass=0",
                                    "HC try 0 4 x=2e-12 qpre=0 qend=0 qext=0 delay=1e-10 settle=1e-10 pass=0"),
                           plan)
                  .find("crossings that its levels rule out"),
              std::string::npos);
    // a trial that ran at the wrong x
    EXPECT_NE(read_failure(replaced(log, "HC try 0 4 x=2e-12", "HC try 0 4 x=2.5e-12"), plan)
                  .find("trial 4 ran at x = 2.50 ps, but the search puts it at 2.00 ps"),
              std::string::npos);
}

TEST(ReadBisection, ExtremeDecidesWhereUsed)
{
    BisectionPlan plan = small_plan({0});
    plan.criterion.use_extreme = true;
    std::string log = joined(bisection_lines(plan, {3.4e-12}));
    // an output that ends at the new level but left its band after settling fails
    std::string glitch = replaced(log, "HC try 0 3 x=4e-12 qpre=0 qend=1.2 qext=1.2 delay=1e-10 settle=1.2e-10 pass=1",
                                  "HC try 0 3 x=4e-12 qpre=0 qend=1.2 qext=1.05 pass=1");
    EXPECT_NE(read_failure(glitch, plan).find("trial 3 has the verdict pass=1"), std::string::npos);
    plan.criterion.use_extreme = false;
    EXPECT_NE(read_failure(glitch, plan).find("trial 3 has levels that pass but no crossings"), std::string::npos);
}

// worst picking

TEST(UnseenWorst, LargerErrorInEitherOrder)
{
    Table2D table({0, 10e-12}, {0, 10e-12});
    table.values << 100e-12, 100e-12, 100e-12, 100e-12;
    Bound bound{5, 2e-12};
    UnseenPoint small{5e-12, 5e-12, 101e-12};
    UnseenPoint large{2e-12, 8e-12, 97e-12};
    Worst first = unseen_worst(table, {small, large}, bound, "setup");
    Worst second = unseen_worst(table, {large, small}, bound, "setup");
    EXPECT_NEAR(first.error, 3e-12, 1e-18);
    EXPECT_NEAR(second.error, 3e-12, 1e-18);
    EXPECT_NE(first.at.where.find("2.00 ps and 8.00 ps"), std::string::npos) << first.at.where;
    EXPECT_NE(second.at.where.find("2.00 ps and 8.00 ps"), std::string::npos) << second.at.where;
}

TEST(UnseenWorst, JustPastAndJustInsideTheBound)
{
    Table2D table({0, 10e-12}, {0, 10e-12});
    table.values << 0, 0, 0, 0;
    Bound bound{5, 2e-12};
    // near zero the 2 ps floor decides
    EXPECT_TRUE(unseen_worst(table, {{5e-12, 5e-12, 1.999e-12}}, bound, "hold").holds());
    EXPECT_FALSE(unseen_worst(table, {{5e-12, 5e-12, 2.001e-12}}, bound, "hold").holds());
    // far from zero 5% decides
    table.values << 100e-12, 100e-12, 100e-12, 100e-12;
    EXPECT_TRUE(unseen_worst(table, {{5e-12, 5e-12, 95.3e-12}}, bound, "setup").holds());
    EXPECT_FALSE(unseen_worst(table, {{5e-12, 5e-12, 95.2e-12}}, bound, "setup").holds());
}

TEST(UnseenWorst, PulseTableInterpolatesBetweenSlews)
{
    Bound bound{5, 2e-12};
    std::vector<double> slews{10e-12, 20e-12}, widths{100e-12, 200e-12};
    Worst worst = unseen_worst_1d(slews, widths, {{17.1e-12, 17.1e-12, 171e-12}}, bound, "min_pulse_width");
    EXPECT_NEAR(worst.at.model, 171e-12, 1e-18);
    EXPECT_TRUE(worst.holds());
    Worst first = unseen_worst_1d(slews, widths, {{15e-12, 15e-12, 152e-12}, {12e-12, 12e-12, 130e-12}}, bound, "p");
    Worst second = unseen_worst_1d(slews, widths, {{12e-12, 12e-12, 130e-12}, {15e-12, 15e-12, 152e-12}}, bound, "p");
    EXPECT_NEAR(first.error, 10e-12, 1e-18);
    EXPECT_NEAR(second.error, 10e-12, 1e-18);
    EXPECT_FALSE(first.holds());
    EXPECT_NE(failure_of([&] { unseen_worst_1d(slews, widths, {{25e-12, 25e-12, 0}}, bound, "p"); }).find("not extrapolated"),
              std::string::npos);
    EXPECT_NE(failure_of([&] { unseen_worst_1d(slews, widths, {}, bound, "p"); }).find("no unseen points"),
              std::string::npos);
}

TEST(Widest, LargerOfUnequalCasesInEitherOrder)
{
    std::vector<double> a{100e-12, 210e-12}, b{120e-12, 200e-12};
    auto first = widest({a, b});
    auto second = widest({b, a});
    EXPECT_EQ(first, second);
    EXPECT_DOUBLE_EQ(first[0], 120e-12);
    EXPECT_DOUBLE_EQ(first[1], 210e-12);
    EXPECT_NE(failure_of([] { widest({}); }).find("at least one"), std::string::npos);
    EXPECT_NE(failure_of([&] { widest({a, {1e-12}}); }).find("different slew counts"), std::string::npos);
}

// the control text in ngspice

TEST(SyntheticBisection, AnswerAtEitherEndOfTheBracket)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    BisectionPlan plan = whole_window_plan(4);
    // just above the low end, in the middle, and twice just below the high end
    double low = plan.lows[0], high = low + plan.width;
    std::vector<double> stars{low + 0.0003e-9, 0.1234e-9, high - 0.0004e-9, high - 0.00001e-9};
    auto results = runner.run({bisection_job("synthetic", synthetic_deck(plan, stars, false), plan)});
    ASSERT_TRUE(results[0].ok) << results[0].error;
    auto points = read_bisection(results[0].lines, plan, "synthetic");
    ASSERT_EQ(points.size(), 4u);
    for (size_t k = 0; k < stars.size(); ++k) {
        EXPECT_NEAR(points[k].answer, grid_answer(plan, k, stars[k]), 1e-20) << k;
        EXPECT_GE(points[k].answer, stars[k]);
        EXPECT_LT(points[k].answer - stars[k], plan.width / 1024 + 1e-20);
    }
    EXPECT_NEAR(points[0].answer, low + plan.width / 1024, 1e-20);
    EXPECT_NEAR(points[3].answer, high, 1e-20);
    EXPECT_EQ(runner.counts().transients_started, 4 * 13);
}

TEST(SyntheticBisection, DelayCriterionDecides)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    BisectionPlan plan = synthetic_plan(1);
    auto results = runner.run({bisection_job("synthetic delay", synthetic_deck(plan, {0.0377e-9}, true), plan)});
    ASSERT_TRUE(results[0].ok) << results[0].error;
    auto points = read_bisection(results[0].lines, plan, "synthetic delay");
    EXPECT_NEAR(points[0].answer, grid_answer(plan, 0, 0.0377e-9), 1e-20);
    // every trial reached the new level, so each one was timed
    for (const Trial& trial : points[0].trials)
        EXPECT_TRUE(trial.timed) << trial.n;
}

TEST(SyntheticBisection, BracketWithoutTheAnswerFails)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    BisectionPlan plan = synthetic_plan(1);
    // passes at both ends
    auto below = runner.run({bisection_job("below", synthetic_deck(plan, {-0.6e-9}, false), plan)});
    EXPECT_FALSE(below[0].ok);
    EXPECT_NE(below[0].error.find("Error: point 0 passes at the fail end of its window"), std::string::npos)
        << below[0].error;
    // fails at both ends
    auto above = runner.run({bisection_job("above", synthetic_deck(plan, {0.6e-9}, false), plan)});
    EXPECT_FALSE(above[0].ok);
    EXPECT_NE(above[0].error.find("Error: point 0 fails at the pass end of its window"), std::string::npos)
        << above[0].error;
    // nothing of a failed run is cached
    auto again = runner.run({bisection_job("above", synthetic_deck(plan, {0.6e-9}, false), plan)});
    EXPECT_FALSE(again[0].ok);
    EXPECT_FALSE(again[0].from_cache);
}

TEST(SyntheticBisection, FailedBracketStillFailsOnTheVerdictLines)
{
    // the lines of a deck whose bracket misses, without its Error line, are refused too
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    BisectionPlan plan = whole_window_plan(2);
    std::string deck = synthetic_deck(plan, {0.1e-9, 0.6e-9}, false);
    deck = replaced(deck, "echo \"Error: point $&k fails at the pass end of its window, x = $&x\"",
                    "echo \"pass end of point $&k\"");
    auto results = runner.run({bisection_job("quiet", deck, plan)});
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("point 1 fails at the pass end of its window"), std::string::npos)
        << results[0].error;
}

// brackets around the neighbours' prediction

TEST(TableNeighbours, AlongTheRowMovedByTheRowBefore)
{
    auto n = table_neighbours(2, 3);
    ASSERT_EQ(n.size(), 6u);
    EXPECT_EQ(n[0].along, -1);
    EXPECT_EQ(n[1].along, 0);
    EXPECT_EQ(n[1].across, -1);
    EXPECT_EQ(n[3].along, 0);
    EXPECT_EQ(n[3].across, -1);
    EXPECT_EQ(n[5].along, 4);
    EXPECT_EQ(n[5].across, 2);
    EXPECT_EQ(n[5].corner, 1);
    auto chain = chain_neighbours(3);
    EXPECT_EQ(chain[0].along, -1);
    EXPECT_EQ(chain[2].along, 1);
    EXPECT_EQ(chain[2].across, -1);
}

TEST(PointSearch, NeighbourThatBracketsAtOnce)
{
    BisectionPlan plan = synthetic_plan(2);
    std::vector<double> stars{0.1e-9, 0.1011e-9};
    auto points = read_bisection(joined(bisection_lines(plan, stars)), plan, "deck.log");
    // the reference, both ends of a 4 ps bracket, and three halvings to 0.5 ps
    EXPECT_EQ(points[1].trials.size(), 6u);
    EXPECT_EQ(points[1].widened, 0);
    EXPECT_GE(points[1].answer, stars[1]);
    EXPECT_LE(points[1].answer - points[1].failing, 0.5005e-12);
    EXPECT_LT(points[1].answer - stars[1], 0.5005e-12);
}

TEST(PointSearch, NeighbourThatNeedsWideningEitherWay)
{
    BisectionPlan plan = synthetic_plan(3);
    // 20 ps above the first point, then 20 ps below the second
    std::vector<double> stars{0.1e-9, 0.12e-9, 0.1e-9};
    auto points = read_bisection(joined(bisection_lines(plan, stars)), plan, "deck.log");
    for (size_t k = 1; k < 3; ++k) {
        EXPECT_EQ(points[k].widened, 2) << k;
        EXPECT_GE(points[k].answer, stars[k]) << k;
        EXPECT_LT(points[k].answer - stars[k], 0.5005e-12) << k;
    }
    // each widening leaves a known end behind: the reference, three pass ends and five halvings of 16 ps
    EXPECT_EQ(points[1].trials.size(), 1u + 3 + 5);
}

TEST(PointSearch, JustPastTheWideningCountFailsThePoint)
{
    BisectionPlan plan = synthetic_plan(2);
    plan.lows.assign(2, -0.5e-9);
    plan.width = 1e-9;
    // six widenings reach 506 ps above the first answer
    double first = -0.45e-9;
    auto within = read_bisection(joined(bisection_lines(plan, {first, first + 0.5e-9})), plan, "deck.log");
    EXPECT_EQ(within[1].widened, 6);
    std::string past = read_failure(joined(bisection_lines(plan, {first, first + 0.51e-9})), plan);
    EXPECT_NE(past.find("point 1 fails at the pass end of its bracket after 6 widenings"), std::string::npos) << past;
    // the same below the neighbour
    std::string below = read_failure(joined(bisection_lines(plan, {0.45e-9, -0.07e-9})), plan);
    EXPECT_NE(below.find("point 1 passes at the fail end of its bracket after 6 widenings"), std::string::npos) << below;
}

TEST(PointSearch, TablePredictionFollowsTheRowBefore)
{
    // a plane with steps of 30 ps and 50 ps: the last point's bracket holds its answer at once
    BisectionPlan plan = synthetic_plan(4);
    plan.neighbours = table_neighbours(2, 2);
    std::vector<double> stars{0.1e-9, 0.13e-9, 0.15e-9, 0.18e-9};
    auto points = read_bisection(joined(bisection_lines(plan, stars)), plan, "deck.log");
    EXPECT_GT(points[1].widened, 0);
    EXPECT_GT(points[2].widened, 0);
    EXPECT_EQ(points[3].widened, 0);
    EXPECT_EQ(points[3].trials.size(), 6u);
}

TEST(SyntheticBisection, NeighbourBracketsInTheDeck)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    BisectionPlan plan = synthetic_plan(3);
    // at once, then widened twice
    std::vector<double> stars{0.1e-9, 0.1011e-9, 0.12e-9};
    auto results = runner.run({bisection_job("neighbours", synthetic_deck(plan, stars, false), plan)});
    ASSERT_TRUE(results[0].ok) << results[0].error;
    auto points = read_bisection(results[0].lines, plan, "neighbours");
    EXPECT_EQ(points[1].widened, 0);
    EXPECT_EQ(points[2].widened, 2);
    for (size_t k = 0; k < stars.size(); ++k) {
        EXPECT_GE(points[k].answer, stars[k]) << k;
        EXPECT_LT(points[k].answer - stars[k], 0.5005e-12) << k;
    }
    EXPECT_EQ(results[0].transients, 13 + 6 + 9);
    EXPECT_EQ(runner.counts().transients_started, 13 + 6 + 9);

    // just past the widening count
    plan = synthetic_plan(2);
    plan.lows.assign(2, -0.5e-9);
    plan.width = 1e-9;
    auto past = runner.run({bisection_job("past", synthetic_deck(plan, {-0.45e-9, 0.06e-9}, false), plan)});
    EXPECT_FALSE(past[0].ok);
    EXPECT_NE(past[0].error.find("Error: point 1 fails at the pass end of its bracket after 6 widenings"),
              std::string::npos)
        << past[0].error;
}

// the product's setup at one point against a sweep of the capture edge

namespace {

// The kit's instance of a flop with Q on q, Q_N on qn, CLK on clk, D on d and RESET_B on rb, and
// 0.5 fF on each output it has
std::pair<std::string, std::string> sweep_instance(const Kit& kit, const std::string& cell)
{
    std::map<std::string, std::string> nodes{{"Q", "q"},   {"Q_N", "qn"}, {"CLK", "clk"},
                                             {"D", "d"},   {"RESET_B", "rb"}, {"VDD", "vdd"},
                                             {"VSS", "vss"}};
    std::string instance = "xdut", loads;
    for (const std::string& port : read_subckt_ports(kit.stdcell_spice(), cell)) {
        auto node = nodes.find(port);
        if (node == nodes.end())
            fail("port " + port + " of " + cell + " has no node in the setup sweep");
        instance += " " + node->second;
        if (port == "Q" || port == "Q_N")
            loads += "c" + node->second + " " + node->second + " 0 0.5f\n";
    }
    return {instance + " " + cell, loads};
}

void setup_against_a_sweep_of_the_capture_edge(const std::string& name)
{
    CharacterizeSetup setup = typical_setup();
    CellDescription cell = read_cell("cells/" + name + ".toml");
    ConstraintSweep sweep = constraint_sweeps(cell).at(0);
    ASSERT_EQ(sweep.name(), "setup_rising D rise");
    double slew = 20e-12;
    TemporaryFolder build;
    SpiceRunner runner(setup.kit, build.path.string(), 1);
    BisectionPlan plan = constraint_plan(setup, sweep, {{slew, slew}}, chain_neighbours(1));
    auto product = runner.run({bisection_job(
        "setup", constraint_deck(setup, cell, sweep, {{slew, slew}}, plan, setup.grid.bisection_step_limit), plan)});
    ASSERT_TRUE(product[0].ok) << product[0].error;
    double answer = read_bisection(product[0].lines, plan, "setup").at(0).answer;

    // the reference at 2 ns, then 1 ps steps from 4 ps below the answer to 4 ps above it
    std::vector<double> setups{2e-9};
    for (int j = -4; j <= 4; ++j)
        setups.push_back(answer + j * 1e-12);
    std::string values;
    for (double s : setups)
        values += "(" + spice_number(s) + ") ";
    auto [instance, loads] = sweep_instance(setup.kit, name);
    std::string deck = render_template_file("tests/cases/constraints/setup_sweep.sp",
                                            {{"cell", name},
                                             {"instance", instance},
                                             {"loads", loads},
                                             {"netlist", setup.kit.stdcell_spice()},
                                             {"vdd", spice_number(setup.vdd)},
                                             {"slew", spice_number(slew)},
                                             {"setups", values},
                                             {"count", std::to_string(setups.size())},
                                             {"folder", build.path.string()}});
    SpiceJob job;
    job.name = "setup sweep";
    job.deck = deck;
    job.points = static_cast<int>(setups.size());
    job.transients = job.points;
    job.keys = {"s"};
    auto sweep_result = runner.run({job});
    ASSERT_TRUE(sweep_result[0].ok) << sweep_result[0].error;

    // each run judged from its own waveform: Q low before the edge, high at the end, and its last
    // 50% crossing at most 10% later after the edge than in the reference
    double ramp = slew / 0.6;
    std::vector<double> delays;
    std::vector<bool> passes;
    for (size_t j = 0; j < setups.size(); ++j) {
        Wave wave = read_wave((build.path / ("q" + std::to_string(j))).string());
        double capture = 0.4e-9 + 1e-9 + setups[j];
        ASSERT_LT(value_at(wave, capture - ramp / 2), 0.1 * setup.vdd) << "state before the edge of run " << j;
        bool high = wave.value.back() > 0.9 * setup.vdd;
        double delay = high ? last_crossing(wave, 0.5 * setup.vdd, capture - ramp / 2) - capture : 0;
        delays.push_back(delay);
        passes.push_back(high && (j == 0 || delay <= 1.1 * delays[0]));
    }
    ASSERT_TRUE(passes[0]);
    int boundary = -99;
    for (int j = -4; j <= 4; ++j) {
        size_t index = static_cast<size_t>(j + 5);
        std::printf("setup %.3f ps: %s, clock-to-Q %.2f ps against the reference's %.2f ps\n", setups[index] * 1e12,
                    passes[index] ? "pass" : "fail", delays[index] * 1e12, delays[0] * 1e12);
        if (passes[index] && boundary == -99)
            boundary = j;
    }
    std::printf("bisection: setup %.3f ps; sweep: first pass at %+d ps from it\n", answer * 1e12, boundary);

    // monotonic in the sweep, and the boundary within 2 steps of 1 ps of the bisection's answer
    for (int j = -4; j <= 4; ++j)
        EXPECT_EQ(passes[j + 5], j >= boundary) << j;
    EXPECT_GE(boundary, -2);
    EXPECT_LE(boundary, 2);
}

}  // namespace

TEST(SecondMethodSetup, SweepOfTheCaptureEdgeAgreesWithTheBisection)
{
    setup_against_a_sweep_of_the_capture_edge("sg13g2_dfrbp_1");
}

TEST(SecondMethodSetup, SweepOfTheCaptureEdgeAgreesWithTheBisectionOnTheQOnlyFlop)
{
    setup_against_a_sweep_of_the_capture_edge("sg13g2_dfrbpq_2");
}

// setup at the step limit against the same bisection at the fine step

TEST(ConstraintStep, SlowestSetupAtTheBisectionStepLimitAgreesWithTheFineStep)
{
    // the run checks the fastest point of every table at the fine step; this is the slowest
    CharacterizeSetup setup = typical_setup();
    CellDescription cell = read_cell("cells/sg13g2_dfrbp_1.toml");
    ConstraintSweep sweep = constraint_sweeps(cell).at(0);
    ASSERT_EQ(sweep.name(), "setup_rising D rise");
    std::vector<double> slews = constraint_slews(setup.slew_index);
    std::pair<double, double> slowest{slews.back(), slews.back()};
    BisectionPlan plan = constraint_plan(setup, sweep, {slowest}, chain_neighbours(1));
    TemporaryFolder build;
    SpiceRunner runner(setup.kit, build.path.string(), 2);
    auto results = runner.run(
        {bisection_job("fine setup", constraint_deck(setup, cell, sweep, {slowest}, plan, setup.grid.fine_step), plan),
         bisection_job("setup", constraint_deck(setup, cell, sweep, {slowest}, plan, setup.grid.bisection_step_limit),
                       plan)});
    ASSERT_TRUE(results[0].ok) << results[0].error;
    ASSERT_TRUE(results[1].ok) << results[1].error;
    double fine_answer = read_bisection(results[0].lines, plan, "fine setup").at(0).answer;
    double answer = read_bisection(results[1].lines, plan, "setup").at(0).answer;
    std::printf("setup_rising D rise at %.0f ps: %.3f ps at the %.0f ps step limit, %.3f ps at 1 ps, change %+.3f ps\n",
                slowest.first * 1e12, answer * 1e12, setup.grid.bisection_step_limit * 1e12, fine_answer * 1e12,
                (fine_answer - answer) * 1e12);
    EXPECT_LE(std::fabs(fine_answer - answer), setup.grid.step_agreement);
}

// the neighbour brackets against the search they replaced

TEST(ConstraintSearch, NewSearchAgreesWithTheOldTable)
{
    CharacterizeSetup setup = typical_setup();
    CellDescription cell = read_cell("cells/sg13g2_dfrbp_1.toml");
    ConstraintSweep sweep = constraint_sweeps(cell).at(0);
    ASSERT_EQ(sweep.name(), "setup_rising D rise");
    std::vector<double> slews = constraint_slews(setup.slew_index);
    std::vector<std::pair<double, double>> points;
    for (double a : slews)
        for (double b : slews)
            points.emplace_back(a, b);

    std::ifstream file("tests/cases/constraints/setup_rise_old_search.txt");
    ASSERT_TRUE(file) << "no old table";
    std::vector<double> old;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream values(line);
        double value;
        while (values >> value)
            old.push_back(value * 1e-12);
    }
    ASSERT_EQ(old.size(), points.size());

    BisectionPlan plan = constraint_plan(setup, sweep, points, table_neighbours(slews.size(), slews.size()));
    TemporaryFolder build;
    SpiceRunner runner(setup.kit, build.path.string(), 1);
    auto results = runner.run(
        {bisection_job("setup", constraint_deck(setup, cell, sweep, points, plan, setup.grid.bisection_step_limit), plan)});
    ASSERT_TRUE(results[0].ok) << results[0].error;
    auto found = read_bisection(results[0].lines, plan, "setup");
    double worst = 0;
    for (size_t k = 0; k < points.size(); ++k) {
        std::printf("D %5.1f ps, CLK %5.1f ps: old %8.3f ps, new %8.3f ps, %+.3f ps, %zu trials\n",
                    points[k].first * 1e12, points[k].second * 1e12, old[k] * 1e12, found[k].answer * 1e12,
                    (found[k].answer - old[k]) * 1e12, found[k].trials.size());
        EXPECT_LE(std::fabs(found[k].answer - old[k]), 1e-12) << k;
        worst = std::max(worst, std::fabs(found[k].answer - old[k]));
    }
    std::printf("worst change %.3f ps; %ld transients against the old search's %zu\n", worst * 1e12,
                results[0].transients, 13 * points.size());
    EXPECT_LT(results[0].transients, static_cast<long>(13 * points.size()));
}

TEST(StepLimits, LargestLimitThatMovesNoConstraintPastTheAgreement)
{
    auto move = [](const char* sweep, double limit, double change) {
        return StepLimitMove{sweep, 5e-12, limit, 100e-12, 100e-12 + change};
    };
    // 8 ps moves one sweep just past 0.5 ps, 16 ps none; in either order
    std::vector<StepLimitMove> moves{move("setup", 8e-12, 0.3e-12), move("hold", 8e-12, -0.501e-12),
                                     move("setup", 16e-12, 0.499e-12), move("hold", 16e-12, -0.2e-12)};
    EXPECT_DOUBLE_EQ(largest_holding_limit(moves, 0.5e-12), 16e-12);
    std::reverse(moves.begin(), moves.end());
    EXPECT_DOUBLE_EQ(largest_holding_limit(moves, 0.5e-12), 16e-12);

    // 16 ps just past it too: only 4 ps is left
    moves.push_back(move("removal", 16e-12, 0.51e-12));
    moves.push_back(move("removal", 4e-12, 0.1e-12));
    EXPECT_DOUBLE_EQ(largest_holding_limit(moves, 0.5e-12), 4e-12);

    // none holds, and no measurement at all fails
    EXPECT_DOUBLE_EQ(largest_holding_limit({move("setup", 8e-12, 0.6e-12)}, 0.5e-12), 0.0);
    EXPECT_THROW(largest_holding_limit({}, 0.5e-12), Error);
}
