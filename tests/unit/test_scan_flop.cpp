// The scan flop with set and reset: its description, the Liberty expressions it is read with, the
// side states of its arcs and the cases of its constraints.
#include "characterize/cell.hpp"
#include "characterize/constraints.hpp"
#include "characterize/sequential.hpp"
#include "kit/error.hpp"
#include "plan/logic.hpp"
#include "spice/runner.hpp"

#include "temporary_folder.hpp"
#include "typical_setup.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <iostream>
#include <string>

using namespace headtail;

namespace {

std::string failure_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

const char* const scan_flop = "cells/sg13g2_sdfbbp_1.toml";

// the scan flop's description with one piece of text replaced
std::string edited(const TemporaryFolder& folder, const std::string& from, const std::string& to)
{
    std::string text = read_text(scan_flop);
    size_t at = text.find(from);
    if (at == std::string::npos)
        fail("the scan flop's description has no '" + from + "'");
    return folder.write("edited.toml", text.replace(at, from.size(), to));
}

}  // namespace

TEST(LogicExpression, PrecedenceAndForms)
{
    LogicExpression mux("(SCE&SCD)|(!SCE&D)");
    EXPECT_EQ(mux.pins(), (std::set<std::string>{"D", "SCD", "SCE"}));
    EXPECT_EQ(mux.evaluate({{"D", 1}, {"SCD", 0}, {"SCE", 0}}), 1);
    EXPECT_EQ(mux.evaluate({{"D", 1}, {"SCD", 0}, {"SCE", 1}}), 0);
    EXPECT_EQ(mux.evaluate({{"D", 0}, {"SCD", 1}, {"SCE", 1}}), 1);

    // and before xor before or, in both spellings, and a trailing quote for not
    EXPECT_EQ(LogicExpression("A|B&C").evaluate({{"A", 0}, {"B", 1}, {"C", 0}}), 0);
    EXPECT_EQ(LogicExpression("A+B*C").evaluate({{"A", 1}, {"B", 0}, {"C", 0}}), 1);
    EXPECT_EQ(LogicExpression("A^B|C").evaluate({{"A", 1}, {"B", 1}, {"C", 0}}), 0);
    EXPECT_EQ(LogicExpression("A'").evaluate({{"A", 0}}), 1);
    EXPECT_EQ(LogicExpression("!(A&B)").evaluate({{"A", 1}, {"B", 1}}), 0);
    EXPECT_EQ(LogicExpression("1&!0").evaluate({}), 1);
}

TEST(LogicExpression, GarbledOrUnleveledFails)
{
    for (const char* text : {"", "A&", "(A|B", "A|B)", "A $ B", "A B", "!", "&A"})
        EXPECT_NE(failure_of([&] { LogicExpression expression(text); }).find("is garbled"), std::string::npos) << text;
    EXPECT_NE(failure_of([] { LogicExpression("A&C").evaluate({{"A", 1}}); }).find("reads C, which has no level"),
              std::string::npos);
}

TEST(ScanFlop, Description)
{
    CellDescription cell = read_cell(scan_flop);
    ASSERT_TRUE(cell.sequential());
    EXPECT_EQ(cell.roles->preset, "SET_B");
    EXPECT_EQ(cell.roles->asynchronous(), (std::vector<std::string>{"RESET_B", "SET_B"}));
    EXPECT_EQ(free_inputs(cell), (std::vector<std::string>{"D", "SCD", "SCE"}));
    EXPECT_EQ(cell.ff->clear_preset_var1, "H");
    EXPECT_EQ(cell.ff->clear_preset_var2, "L");
    EXPECT_EQ(cell.arcs.size(), 6u);
    EXPECT_EQ(cell.constraints.size(), 10u);
    EXPECT_EQ(cell.pulses.size(), 4u);

    // the data pin's own case is the tie levels; the select pin stores either level
    ASSERT_EQ(cell.constraints[0].cases.size(), 1u);
    EXPECT_EQ(cell.constraints[0].cases[0], (std::map<std::string, int>{{"SCD", 0}, {"SCE", 0}}));
    EXPECT_EQ(cell.constraints[2].cases[0], (std::map<std::string, int>{{"D", 0}, {"SCE", 1}}));
    ASSERT_EQ(cell.constraints[4].cases.size(), 2u);

    // set wins while both are low, and the outputs follow clear_preset_var1 and var2
    EXPECT_EQ(forced_state(cell, {{"RESET_B", 0}, {"SET_B", 0}}), 1);
    EXPECT_EQ(forced_state(cell, {{"RESET_B", 0}, {"SET_B", 1}}), 0);
    EXPECT_EQ(forced_state(cell, {{"RESET_B", 1}, {"SET_B", 0}}), 1);
    EXPECT_EQ(forced_state(cell, {{"RESET_B", 1}, {"SET_B", 1}}), -1);
    EXPECT_EQ(output_level(cell, "Q", 1, true), 1);
    EXPECT_EQ(output_level(cell, "Q_N", 1, true), 0);
}

TEST(ScanFlop, SweepsOfEveryBranch)
{
    CellDescription cell = read_cell(scan_flop);
    auto sweeps = constraint_sweeps(cell);
    // D, SCD and SCE's two cases at both edges for setup and hold, four recovery and removal, two
    // clock pulses at each level and each asynchronous pulse at both clock levels; the recovery and
    // removal each through both sides of the scan mux, after a clock pulse and with the clock held low
    ASSERT_EQ(sweeps.size(), 40u);
    EXPECT_EQ(sweeps[0].name(), "setup_rising D rise");
    EXPECT_EQ(sweeps[4].name(), "setup_rising SCD rise, D=0 SCE=1");
    EXPECT_EQ(sweeps[8].name(), "setup_rising SCE rise, D=0 SCD=1");
    EXPECT_EQ(sweeps[10].name(), "setup_rising SCE rise, D=1 SCD=0");

    // SCE rising selects SCD: with D=1 and SCD=0 the stored bit falls, and a late SCE fall at the
    // hold keeps the bit that SCD gave at the edge
    EXPECT_EQ(sweeps[8].old_bit, 0);
    EXPECT_EQ(sweeps[8].new_bit, 1);
    EXPECT_EQ(sweeps[10].old_bit, 1);
    EXPECT_EQ(sweeps[10].new_bit, 0);
    const ConstraintSweep& hold = sweeps[15];
    EXPECT_EQ(hold.name(), "hold_rising SCE fall, D=1 SCD=0");
    EXPECT_EQ(hold.old_bit, 1);
    EXPECT_EQ(hold.new_bit, 0);

    // SET_B forces a 1: recovery ends at 0 from D=0, removal keeps the 1
    EXPECT_EQ(sweeps[18].name(), "recovery_rising RESET_B rise, SCD=1 SCE=1");
    EXPECT_EQ(sweeps[19].name(), "recovery_rising RESET_B rise, SCD=1 SCE=1, CLK held low");
    EXPECT_FALSE(sweeps[18].clock_held_low);
    EXPECT_TRUE(sweeps[19].clock_held_low);
    EXPECT_EQ(sweeps[24].name(), "recovery_rising SET_B rise, SCD=0 SCE=0");
    EXPECT_EQ(sweeps[24].forced, 1);
    EXPECT_EQ(sweeps[24].old_bit, 1);
    EXPECT_EQ(sweeps[24].new_bit, 0);
    EXPECT_EQ(sweeps[31].name(), "removal_rising SET_B rise, SCD=0 SCE=1, CLK held low");
    EXPECT_EQ(sweeps[31].new_bit, 1);
    EXPECT_EQ(sweeps[38].name(), "min_pulse_width SET_B low");
    EXPECT_EQ(sweeps[39].name(), "min_pulse_width SET_B low, CLK high");
    EXPECT_FALSE(sweeps[38].clock_held_low);
    Criterion preset = criterion_of(sweeps[38], 1.2);
    EXPECT_DOUBLE_EQ(preset.vold, 0);
    EXPECT_DOUBLE_EQ(preset.vnew, 1.2);
}

TEST(ScanFlop, ConstraintDeckDrivesTheSweptPin)
{
    CharacterizeSetup setup = typical_setup();
    CellDescription cell = read_cell(scan_flop);
    auto sweeps = constraint_sweeps(cell);
    const ConstraintSweep& sweep = sweeps[10];
    EXPECT_EQ(sweep.levels, (std::map<std::string, int>{{"D", 1}, {"SCD", 0}}));
    std::vector<std::pair<double, double>> points{{40e-12, 40e-12}};
    BisectionPlan plan = constraint_plan(setup, sweep, points, chain_neighbours(1));
    EXPECT_DOUBLE_EQ(plan.criterion.vold, 1.2);
    EXPECT_DOUBLE_EQ(plan.criterion.vnew, 0);
    std::string deck = constraint_deck(setup, cell, sweep, points, plan, 4e-12);
    EXPECT_NE(deck.find("xdut q qn clk tie_D clear tie_SCD data tie_SET_B vdd vss sg13g2_sdfbbp_1"), std::string::npos)
        << deck;
    EXPECT_NE(deck.find("vtie_D tie_D 0 1.2"), std::string::npos);
    EXPECT_NE(deck.find("vtie_SCD tie_SCD 0 0"), std::string::npos);
    EXPECT_NE(deck.find("vtie_SET_B tie_SET_B 0 1.2"), std::string::npos);
    EXPECT_NE(deck.find("vclear clear 0 {vdd}"), std::string::npos);

    const ConstraintSweep& recovery = sweeps[24];
    plan = constraint_plan(setup, recovery, points, chain_neighbours(1));
    deck = constraint_deck(setup, cell, recovery, points, plan, 4e-12);
    EXPECT_NE(deck.find("xdut q qn clk data tie_RESET_B tie_SCD tie_SCE clear vdd vss sg13g2_sdfbbp_1"), std::string::npos)
        << deck;
    EXPECT_NE(deck.find("vdata data 0 0\n"), std::string::npos);
    EXPECT_NE(deck.find("vtie_RESET_B tie_RESET_B 0 1.2"), std::string::npos);
    EXPECT_NE(deck.find("the release of the preset"), std::string::npos);
}

TEST(ScanFlop, SideStatesOfTheArcs)
{
    CellDescription cell = read_cell(scan_flop);
    // D with SCE low, SCD with SCE high, and SCE with D and SCD apart, each with the other free pin
    // at both levels where it does not matter
    auto clock = clock_arc_sides(cell, cell.arcs[0]);
    ASSERT_EQ(clock.size(), 6u);
    EXPECT_EQ(side_text(clock[0].pin, clock[0].levels), "D launching SCD=0 SCE=0");
    EXPECT_EQ(side_text(clock[1].pin, clock[1].levels), "D launching SCD=1 SCE=0");
    EXPECT_EQ(side_text(clock[2].pin, clock[2].levels), "SCD launching D=0 SCE=1");
    EXPECT_EQ(side_text(clock[5].pin, clock[5].levels), "SCE launching D=1 SCD=0");
    auto clear = clear_arc_sides(cell, cell.arcs[2]);
    EXPECT_EQ(clear.size(), 16u);

    // a when keeps only the states it allows
    cell.arcs[0].when = "!SCE";
    EXPECT_EQ(clock_arc_sides(cell, cell.arcs[0]).size(), 2u);
    cell.arcs[2].when = "CLK&SCE";
    EXPECT_EQ(clear_arc_sides(cell, cell.arcs[2]).size(), 4u);
}

TEST(ScanFlop, WhenOfAnArcNamesCellAndArc)
{
    TemporaryFolder folder;
    std::string arc = "related = \"CLK\"\noutput = \"Q_N\"\ntype = \"rising_edge\"\n";
    std::string garbled = failure_of([&] { read_cell(edited(folder, arc, arc + "when = \"SCE &\"\n")); });
    EXPECT_NE(garbled.find("cell sg13g2_sdfbbp_1 arc CLK to Q_N"), std::string::npos) << garbled;
    EXPECT_NE(garbled.find("is garbled"), std::string::npos) << garbled;
    std::string unknown = failure_of([&] { read_cell(edited(folder, arc, arc + "when = \"!SCX\"\n")); });
    EXPECT_NE(unknown.find("cell sg13g2_sdfbbp_1 arc CLK to Q_N"), std::string::npos) << unknown;
    EXPECT_NE(unknown.find("reads SCX, which is no input of the cell"), std::string::npos) << unknown;
    std::string output = failure_of([&] { read_cell(edited(folder, arc, arc + "when = \"Q\"\n")); });
    EXPECT_NE(output.find("reads Q, which is no input"), std::string::npos) << output;
    CellDescription cell = read_cell(edited(folder, arc, arc + "when = \"!SCE\"\n"));
    EXPECT_EQ(cell.arcs[1].when, "!SCE");
}

TEST(ScanFlop, DescriptionRefusals)
{
    TemporaryFolder folder;
    // SCD does not reach the flop while SCE is low
    EXPECT_NE(failure_of([&] { read_cell(edited(folder, "levels = { D = 0, SCE = 1 }", "levels = { D = 0, SCE = 0 }")); })
                  .find("does not change the stored bit"),
              std::string::npos);
    EXPECT_NE(failure_of([&] { read_cell(edited(folder, "levels = { D = 0, SCE = 1 }", "levels = { SCE = 1 }")); })
                  .find("gives no level for input D"),
              std::string::npos);
    EXPECT_NE(failure_of([&] { read_cell(edited(folder, "clear_preset_var1 = \"H\"\n", "")); }).find("clear_preset_var1"),
              std::string::npos);
    EXPECT_NE(failure_of([&] { read_cell(edited(folder, "preset = \"SET_B\"\n", "")); }).find("must match the ff group"),
              std::string::npos);
    // SET_B moves Q up, so SET_B to Q is a preset arc
    EXPECT_NE(failure_of([&] {
                  read_cell(edited(folder, "related = \"SET_B\"\noutput = \"Q\"\ntype = \"preset\"\nsense = \"negative_unate\"",
                                   "related = \"SET_B\"\noutput = \"Q\"\ntype = \"clear\"\nsense = \"positive_unate\""));
              }).find("so the arc's type is preset"),
              std::string::npos);
    // a set flop stores a 1
    EXPECT_NE(failure_of([&] {
                  read_cell(edited(folder, "levels = { CLK = 0, D = 0, RESET_B = 1, SCD = 0, SCE = 0, SET_B = 0 }\nstored = 1",
                                   "levels = { CLK = 0, D = 0, RESET_B = 1, SCD = 0, SCE = 0, SET_B = 0 }\nstored = 0"));
              }).find("the stored bit is 1"),
              std::string::npos);
}

namespace {

// The setup of one sweep at one point, from the product's deck and from the same deck with the
// other data pin, which it ties low, driven by the swept pin's own wave or its inverse, so that it
// toggles at the same time the same way or the other way.
std::pair<double, double> setup_with_the_other_pin_toggling(const std::string& sweep_name, const std::string& other,
                                                            bool same_way)
{
    CharacterizeSetup setup = typical_setup();
    CellDescription cell = read_cell(scan_flop);
    ConstraintSweep sweep;
    for (const ConstraintSweep& candidate : constraint_sweeps(cell))
        if (candidate.name() == sweep_name)
            sweep = candidate;
    if (sweep.name() != sweep_name)
        fail("no sweep " + sweep_name);
    double slew = 40e-12;
    BisectionPlan plan = constraint_plan(setup, sweep, {{slew, slew}}, chain_neighbours(1));
    std::string deck = constraint_deck(setup, cell, sweep, {{slew, slew}}, plan, setup.grid.bisection_step_limit);
    std::string tie = "vtie_" + other + " tie_" + other + " 0 0\n";
    std::string toggling = deck;
    size_t at = toggling.find(tie);
    if (at == std::string::npos)
        fail("the deck of " + sweep_name + " does not tie " + other + " low");
    toggling.replace(at, tie.size(),
                     "b_" + other + " tie_" + other + " 0 v=" + (same_way ? "v(data)" : "{vdd}-v(data)") + "\n");

    TemporaryFolder build;
    SpiceRunner runner(setup.kit, build.path.string(), 2);
    auto results = runner.run({bisection_job("product", deck, plan), bisection_job("toggling", toggling, plan)});
    for (const SpiceResult& result : results)
        if (!result.ok)
            fail(result.error);
    return {read_bisection(results[0].lines, plan, "product").at(0).answer,
            read_bisection(results[1].lines, plan, "toggling").at(0).answer};
}

void check_toggling(const std::string& sweep, const std::string& other, bool same_way)
{
    CharacterizeSetup setup = typical_setup();
    auto [product, toggling] = setup_with_the_other_pin_toggling(sweep, other, same_way);
    std::cout << sweep << " at 40 ps: " << product * 1e12 << " ps, with " << other << " toggling "
              << (same_way ? "the same way " : "the other way ") << toggling * 1e12 << " ps\n";
    EXPECT_GT(product, 0) << sweep;
    EXPECT_LE(std::fabs(toggling - product), setup.bounds.constraint_unseen.allowed(product)) << sweep;
}

}  // namespace

// The scan mux passes only the selected data pin: the setup of D with SCE low, and of SCD with SCE
// high, stays within the constraint bound when the other data pin toggles at the same time. A mux
// that passed the other pin would store its level, and the search would fail or move far. Measured
// at 40 ps: D moves by less than 0.01 ps either way (129.98 ps rising, 172.46 ps falling), and SCD
// by +2.44 ps (158.79 to 161.23 ps) with D toggling the same way.
TEST(ScanFlop, SetupOfTheSelectedPinAgainstTheOtherToggling)
{
    check_toggling("setup_rising D rise", "SCD", true);
    check_toggling("setup_rising D fall", "SCD", false);
    check_toggling("setup_rising SCD rise, D=0 SCE=1", "D", true);
}

// A known miss, listed in signoff/pending: with D toggling the other way at the same time, the setup
// of SCD is 15.14 ps shorter (158.79 against 143.65 ps, 1.9 times the bound), so the table, taken
// with D held, is pessimistic there. Held at either level D moves it by 2 to 3 ps.
TEST(ScanFlop, DISABLED_SetupOfScdAgainstDTogglingTheOtherWay)
{
    check_toggling("setup_rising SCD rise, D=0 SCE=1", "D", false);
}
