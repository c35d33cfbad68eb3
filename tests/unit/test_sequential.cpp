#include "characterize/cell.hpp"
#include "characterize/sequential.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"
#include "plan/plan.hpp"
#include "spice/runner.hpp"

#include "temporary_folder.hpp"
#include "typical_setup.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>

using namespace headtail;
namespace fs = std::filesystem;

namespace {

const double vdd = 1.2;

LibertyHeader typical_header()
{
    return read_liberty_header(open_kit("ihp-sg13g2").stdcell_liberty("typ_1p20V_25C"));
}

TaggedPoint point_of(const std::vector<std::string>& keys, const std::map<std::string, double>& values)
{
    TaggedPoint point;
    for (const std::string& key : keys) {
        auto value = values.find(key);
        if (value == values.end())
            fail("no value for key " + key);
        point.values[key] = value->second;
    }
    if (point.values.size() != values.size())
        fail("the keys lack a value of the hand-built point");
    return point;
}

// Windows of 1.5 ns that leak 2 nA on average, 3e-18 C each.
std::map<std::string, double> clock_values()
{
    return {
        {"slew", 40e-12},    {"load", 10e-15},    {"ta1", 3e-9},      {"tb1", 4.5e-9},   {"ta2", 6e-9},
        {"tb2", 7.5e-9},     {"vbegin", 0.001},   {"in1", 3.033e-9},  {"out1", 3.183e-9}, {"lo1", 3.16e-9},
        {"hi1", 3.2e-9},     {"vend1", 1.2},      {"qdd1", -40e-15},  {"idd0", -1e-9},    {"idd1", -3e-9},
        {"vmid", 1.199},     {"in2", 6.033e-9},   {"out2", 6.163e-9}, {"lo2", 6.18e-9},   {"hi2", 6.15e-9},
        {"vend2", 0.0005},   {"qdd2", -20e-15},   {"idd2", -3e-9},    {"idd3", -1e-9},
    };
}

std::string cell_text(const std::string& extra_leakage)
{
    std::string text = read_text("cells/sg13g2_dfrbp_1.toml");
    return text + extra_leakage;
}

}  // namespace

TEST(ReadCell, Flop)
{
    CellDescription cell = read_cell("cells/sg13g2_dfrbp_1.toml");
    ASSERT_TRUE(cell.sequential());
    EXPECT_EQ(cell.ff->state, "IQ");
    EXPECT_EQ(cell.ff->clear, "!RESET_B");
    EXPECT_EQ(cell.roles->clock, "CLK");
    EXPECT_EQ(cell.roles->data, "D");
    EXPECT_EQ(cell.roles->clear, "RESET_B");
    EXPECT_TRUE(cell.pin("CLK").clock);
    EXPECT_FALSE(cell.pin("D").clock);
    ASSERT_EQ(cell.arcs.size(), 4u);
    EXPECT_EQ(cell.arcs[0].type, "rising_edge");
    EXPECT_EQ(cell.arcs[0].sense, "non_unate");
    EXPECT_EQ(cell.arcs[2].type, "clear");
    EXPECT_EQ(cell.arcs[3].type, "preset");
    EXPECT_EQ(cell.constraints.size(), 4u);
    EXPECT_EQ(cell.pulses.size(), 3u);
    EXPECT_EQ(cell.capacitance.size(), 3u);
    EXPECT_EQ(cell.leakage.size(), 12u);
    EXPECT_EQ(*cell.leakage[5].stored, 1);
}

TEST(ReadCell, FlopRefusals)
{
    TemporaryFolder folder;
    // a cleared flop cannot store a 1
    std::string cleared = folder.write("cleared.toml", cell_text("\n[[leakage]]\nwhen = \"x\"\n"
                                                                  "levels = { CLK = 0, D = 0, RESET_B = 0 }\nstored = 1\n"));
    EXPECT_THROW(read_cell(cleared), Error);
    std::string unstored = folder.write("unstored.toml", cell_text("\n[[leakage]]\nwhen = \"x\"\n"
                                                                    "levels = { CLK = 0, D = 0, RESET_B = 1 }\n"));
    EXPECT_THROW(read_cell(unstored), Error);

    std::string text = read_text("cells/sg13g2_dfrbp_1.toml");
    auto edited = [&](const std::string& from, const std::string& to) {
        std::string copy = text;
        size_t at = copy.find(from);
        if (at == std::string::npos)
            fail("the flop description has no '" + from + "'");
        return folder.write("edited.toml", copy.replace(at, from.size(), to));
    };
    EXPECT_THROW(read_cell(edited("type = \"rising_edge\"", "type = \"falling_edge\"")), Error);
    EXPECT_THROW(read_cell(edited("related = \"CLK\"\noutput = \"Q\"", "related = \"D\"\noutput = \"Q\"")), Error);
    EXPECT_THROW(read_cell(edited("type = \"setup_rising\"", "type = \"setup_falling\"")), Error);
    EXPECT_THROW(read_cell(edited("level = \"high\"", "level = \"middle\"")), Error);
    EXPECT_THROW(read_cell(edited("clear = \"RESET_B\"", "")), Error);
    EXPECT_THROW(read_cell(edited("clock = true", "clock = false")), Error);
    EXPECT_THROW(read_cell(edited("[[capacitance]]\npin = \"D\"", "[[capacitance]]\npin = \"CLK\"")), Error);
}

TEST(ClockArcPoint, Figures)
{
    PointResult result = clock_arc_point(point_of(clock_arc_keys(), clock_values()), typical_header(), vdd, "flop");
    EXPECT_NEAR(result.delay_rise, 150e-12, 1e-18);
    EXPECT_NEAR(result.delay_fall, 130e-12, 1e-18);
    EXPECT_NEAR(result.transition_rise, 40e-12, 1e-18);
    EXPECT_NEAR(result.transition_fall, 30e-12, 1e-18);

    // 1.2 * (40 fC - 0.003 fC) - 10 fF * 1.44 V^2, and 1.2 * (20 fC - 0.003 fC)
    EXPECT_NEAR(result.energy_rise, 1.2 * (40e-15 - 3e-18) - 10e-15 * 1.44, 1e-21);
    EXPECT_NEAR(result.energy_fall, 1.2 * (20e-15 - 3e-18), 1e-21);
}

TEST(ClockArcPoint, WrongStateFailsByValue)
{
    // without a priming edge the flop starts at Q = !D, so the first launch finds the output high
    auto values = clock_values();
    values["vbegin"] = 1.19;
    try {
        clock_arc_point(point_of(clock_arc_keys(), values), typical_header(), vdd, "flop");
        FAIL() << "a wrong start state passed";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("before the first launch"), std::string::npos) << error.what();
    }

    // just inside and just past 10% of the supply
    values = clock_values();
    values["vmid"] = 1.2 - 0.119;
    EXPECT_NO_THROW(clock_arc_point(point_of(clock_arc_keys(), values), typical_header(), vdd, "flop"));
    values["vmid"] = 1.2 - 0.121;
    EXPECT_THROW(clock_arc_point(point_of(clock_arc_keys(), values), typical_header(), vdd, "flop"), Error);

    values = clock_values();
    values["vend2"] = 0.6;
    EXPECT_THROW(clock_arc_point(point_of(clock_arc_keys(), values), typical_header(), vdd, "flop"), Error);
}

TEST(ClearArcPoint, ClearFallsAndPresetRises)
{
    CellDescription cell = read_cell("cells/sg13g2_dfrbp_1.toml");
    std::map<std::string, double> values{
        {"slew", 40e-12}, {"load", 2e-15},   {"clock", 0},       {"ta1", 3e-9},
        {"tb1", 5e-9},    {"vbegin", 1.2},   {"in1", 3.033e-9},  {"out1", 3.233e-9}, {"lo1", 3.25e-9},
        {"hi1", 3.22e-9}, {"vend1", 0},      {"qdd1", -10e-15},  {"idd0", -1e-9},   {"idd1", -1e-9},
    };
    PointResult clear = clear_arc_point(point_of(clear_arc_keys(), values), typical_header(), vdd, cell.arcs[2], "clear");
    EXPECT_NEAR(clear.delay_fall, 200e-12, 1e-18);
    EXPECT_NEAR(clear.transition_fall, 30e-12, 1e-18);
    EXPECT_EQ(clear.delay_rise, 0);
    EXPECT_NEAR(clear.energy_fall, 1.2 * (10e-15 - 2e-18), 1e-21);

    // the same levels are wrong for the preset arc, whose output starts low
    EXPECT_THROW(clear_arc_point(point_of(clear_arc_keys(), values), typical_header(), vdd, cell.arcs[3], "preset"), Error);
    values["vbegin"] = 0;
    values["vend1"] = 1.2;
    PointResult preset = clear_arc_point(point_of(clear_arc_keys(), values), typical_header(), vdd, cell.arcs[3], "preset");
    EXPECT_NEAR(preset.delay_rise, 200e-12, 1e-18);
    EXPECT_NEAR(preset.energy_rise, 1.2 * (10e-15 - 2e-18) - 2e-15 * 1.44, 1e-21);
}

TEST(ReadStates, LeakageAndPins)
{
    CellDescription cell = read_cell("cells/sg13g2_dfrbp_1.toml");
    CharacterizeSetup setup = typical_setup();
    setup.slew_index = {20e-12, 40e-12, 80e-12};
    size_t slews = setup.slew_index.size();
    auto keys = state_keys(cell);
    std::vector<TaggedPoint> points;
    for (int n = 0; n < state_points(cell, slews); ++n) {
        std::map<std::string, double> values;
        for (const std::string& key : keys)
            values[key] = 0;
        int leaking = static_cast<int>(cell.leakage.size());
        int stored = n < leaking ? *cell.leakage[n].stored : *cell.capacitance[(n - leaking) / slews].stored;
        values["vo_Q"] = values["voend_Q"] = stored * vdd;
        values["vo_Q_N"] = values["voend_Q_N"] = (1 - stored) * vdd;
        values["ta"] = 8e-9, values["tb"] = 10e-9, values["tend"] = 12e-9;
        values["idd"] = values["iddend"] = -0.5e-9;
        // 0.1 nA into each input held high
        for (const char* pin : {"CLK", "D", "RESET_B"})
            values[std::string("ipin_") + pin] = -0.1e-9;
        // the toggling pin draws 3 fF over each edge, the supply 5 fC on the first edge and 2 fC on the second
        values["q1_CLK"] = -3.6e-15, values["q2_CLK"] = 3.6e-15;
        values["q1_D"] = -3.6e-15, values["q2_D"] = 3.6e-15;
        values["q1_RESET_B"] = 3.6e-15, values["q2_RESET_B"] = -3.6e-15;
        values["qdd1"] = -5e-15, values["qdd2"] = -2e-15;
        TaggedPoint point = point_of(keys, values);
        point.index = n;
        points.push_back(point);
    }

    // between the thresholds (0.72 V) 2.5 fF rising and 2 fF falling at 40 ps, 0.1 fF more at each
    // slower slew
    std::vector<TaggedPoint> edges;
    for (int n = 0; n < state_edge_points(cell, slews); ++n) {
        double slew = setup.slew_index[n % slews];
        double extra = 0.1e-15 * (n % slews);
        TaggedPoint edge = point_of(state_edge_keys(), {{"slew", slew}, {"lorise", 8.1e-9}, {"hirise", 8.1e-9 + slew},
                                                        {"qrise", -0.72 * (2.4e-15 + extra)}, {"hifall", 10.1e-9},
                                                        {"lofall", 10.1e-9 + slew}, {"qfall", 0.72 * (1.9e-15 + extra)}});
        edge.index = n;
        edges.push_back(edge);
    }

    StateFigures figures = read_states(points, edges, cell, setup, "states");
    ASSERT_EQ(figures.leakage.size(), 12u);
    // state 0 holds every input low, state 11 every input high
    EXPECT_NEAR(figures.leakage[0].second, 0.6e-9, 1e-15);
    EXPECT_NEAR(figures.leakage[11].second, 0.6e-9 + 3 * 0.12e-9, 1e-15);
    ASSERT_EQ(figures.inputs.size(), 3u);
    EXPECT_NEAR(figures.inputs["CLK"].capacitance_rise, 2.5e-15, 1e-21);
    EXPECT_NEAR(figures.inputs["CLK"].capacitance_fall, 2e-15, 1e-21);
    // RESET_B rests high, so its first edge falls
    EXPECT_NEAR(figures.inputs["RESET_B"].capacitance_fall, 2e-15, 1e-21);
    EXPECT_NEAR(figures.inputs["RESET_B"].energy_fall, 1.2 * (5e-15 - 1e-18), 1e-21);
    EXPECT_NEAR(figures.inputs["RESET_B"].energy_rise, 1.2 * (2e-15 - 1e-18), 1e-21);
    const CapacitanceSweep& sweep = figures.capacitance.at("D");
    ASSERT_EQ(sweep.slews.size(), 3u);
    EXPECT_NEAR(sweep.rise[2], 2.6e-15, 1e-21);
    EXPECT_NEAR(sweep.swing_rise[0], 3e-15, 1e-21);
    EXPECT_NEAR(sweep.swing_fall[0], 3e-15, 1e-21);

    // an edge run at another slew fails just past 1e-4 of it, and so does a pin that crosses its
    // thresholds out of order
    auto edited = edges;
    edited[1].values["slew"] = 40e-12 * (1 + 0.9e-4);
    EXPECT_NO_THROW(read_states(points, edited, cell, setup, "states"));
    edited[1].values["slew"] = 40e-12 * (1 + 1.1e-4);
    EXPECT_THROW(read_states(points, edited, cell, setup, "states"), Error);
    edited = edges;
    edited[4].values["hirise"] = edited[4].values["lorise"];
    EXPECT_THROW(read_states(points, edited, cell, setup, "states"), Error);

    // an output that moved while an input toggled fails, and so does a missing point or edge
    edited = edges;
    edited.pop_back();
    EXPECT_THROW(read_states(points, edited, cell, setup, "states"), Error);
    points[13].values["voend_Q"] = 0.6;
    EXPECT_THROW(read_states(points, edges, cell, setup, "states"), Error);
    points.pop_back();
    EXPECT_THROW(read_states(points, edges, cell, setup, "states"), Error);
}

// The HC lines of a state deck: every toggling point once, with every field a number.
TEST(ReadStates, EdgeLines)
{
    CellDescription cell = read_cell("cells/sg13g2_dfrbp_1.toml");
    std::string line = " slew=4e-11 lorise=8.1e-09 hirise=8.14e-09 qrise=-1.8e-15 hifall=1.01e-08 lofall=1.014e-08 qfall=1.4e-15\n";
    std::string lines;
    for (int n = 0; n < state_edge_points(cell, 2); ++n)
        lines += "HT " + std::to_string(n) + " stored=0\nHC " + std::to_string(n) + line;
    EXPECT_EQ(state_edges(lines, cell, 2, "states").size(), 6u);

    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string copy = lines;
        copy.replace(copy.rfind(from), from.size(), to);
        return copy;
    };
    EXPECT_THROW(state_edges(replaced("qfall=1.4e-15", "qfall=1.4e-1x"), cell, 2, "states"), Error);
    EXPECT_THROW(state_edges(replaced(" qfall=1.4e-15", ""), cell, 2, "states"), Error);
    EXPECT_THROW(state_edges(replaced("HC 5", "HT 5"), cell, 2, "states"), Error);
    EXPECT_THROW(state_edges(lines, cell, 3, "states"), Error);
}

// The priming edge removed from a copy of the clock arc deck by a deliberate test patch: the
// flop then starts at Q = !D, and the state check before the first launch fails by value.
TEST(SequentialDeck, MissingPrimingEdgeIsCaught)
{
    TemporaryFolder folder;
    fs::copy("decks", folder.path / "decks", fs::copy_options::recursive);
    fs::create_directories(folder.path / "tests/faults");
    fs::copy("tests/faults/no_priming_edge.patch", folder.path / "tests/faults/no_priming_edge.patch");
    std::string command = "cd " + folder.path.string() + " && patch -s -p1 < tests/faults/no_priming_edge.patch";
    ASSERT_EQ(std::system(command.c_str()), 0) << "the test patch does not apply";

    CharacterizeSetup setup = typical_setup();
    CellDescription cell = read_cell("cells/sg13g2_dfrbp_1.toml");

    SpiceRunner runner(setup.kit, (folder.path / "build").string(), 2);
    std::vector<SpiceJob> jobs;
    for (const std::string& decks : {std::string("decks"), (folder.path / "decks").string()}) {
        setup.decks = decks;
        SpiceJob job;
        job.name = "priming " + decks;
        job.deck = clock_arc_deck(setup, cell, cell.arcs[0], {{40e-12, 2e-15}}, setup.grid.step_limit);
        job.points = 1;
        job.transients = 1;
        job.keys = clock_arc_keys();
        jobs.push_back(job);
    }
    auto results = runner.run(jobs);
    ASSERT_TRUE(results[0].ok) << results[0].error;
    ASSERT_TRUE(results[1].ok) << results[1].error;
    EXPECT_NO_THROW(clock_arc_point(results[0].points.at(0), setup.header, setup.vdd, "primed"));
    try {
        clock_arc_point(results[1].points.at(0), setup.header, setup.vdd, "unprimed");
        FAIL() << "the deck without a priming edge passed its state check";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("before the first launch"), std::string::npos) << error.what();
    }
}
