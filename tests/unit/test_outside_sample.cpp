// The scan flop's own arcs and constraints, which the CI sample leaves out, at one point against the committed library
#include "characterize/cell.hpp"
#include "characterize/combinational.hpp"
#include "characterize/constraints.hpp"
#include "characterize/driver_shape.hpp"
#include "characterize/sequential.hpp"
#include "kit/error.hpp"
#include "liberty/cells.hpp"
#include "liberty/tokens.hpp"
#include "plan/cell.hpp"
#include "spice/deck.hpp"
#include "spice/runner.hpp"

#include "committed_library.hpp"
#include "temporary_folder.hpp"
#include "typical_setup.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using namespace headtail;
using namespace headtail::committed;

namespace {

const char* const scan_flop = "cells/sg13g2_sdfbbp_1.toml";

double constraint_entry(const std::string& pin, const std::string& timing_type, bool rise, double slew, double clock_slew)
{
    return read_constraint_table(library_path, "sg13g2_sdfbbp_1", pin, "CLK", timing_type,
                                 rise ? "rise_constraint" : "fall_constraint")
        .interpolate(slew, clock_slew);
}

const CellArc& arc_of(const CellDescription& cell, const std::string& related, const std::string& output)
{
    for (const CellArc& arc : cell.arcs)
        if (arc.related == related && arc.output == output)
            return arc;
    fail(cell.name + " has no arc from " + related + " to " + output);
}

ClockSide side_of(const std::vector<ClockSide>& sides, const std::string& pin, const std::map<std::string, int>& levels)
{
    for (const ClockSide& side : sides)
        if (side.pin == pin && side.levels == levels)
            return side;
    fail("no side state " + side_text(pin, levels));
}

SideState state_of(const std::vector<SideState>& sides, const SideState& wanted)
{
    for (const SideState& side : sides)
        if (side == wanted)
            return side;
    fail("no side state " + side_text("", wanted));
}

SpiceJob counted_job(const std::string& name, const std::string& deck, int points, const std::vector<std::string>& keys)
{
    SpiceJob job = job_of(name, deck, points, keys);
    job.transients = points;
    return job;
}

double ps(double seconds) { return seconds * 1e12; }

}  // namespace

class ScanFlopOutsideSample : public ::testing::Test {
protected:
    void SetUp() override
    {
        setup = typical_setup();
        cell = read_cell(scan_flop);
    }

    std::string render(const std::string& name, std::map<std::string, std::string> values) const
    {
        values["netlist"] = setup.kit.stdcell_spice();
        values["vdd"] = spice_number(setup.vdd);
        values["half"] = spice_number(0.5 * setup.vdd);
        return render_template_file("tests/cases/second_method/" + name, values);
    }

    // One search of a constraint sweep at one point, in a window of 16 ps around the committed
    // value, which takes 8 transients where the whole window takes 13. A boundary outside it fails
    // the search at one end of the window.
    struct NarrowSearch {
        std::string name;
        double committed = 0;
        BisectionPlan plan;
        SpiceJob job;
    };

    NarrowSearch narrow_search(const std::string& name, std::pair<double, double> point) const
    {
        for (const ConstraintSweep& sweep : constraint_sweeps(cell)) {
            if (sweep.name() != name)
                continue;
            std::string timing_type = name.substr(0, name.find(' '));
            NarrowSearch search;
            search.name = name;
            search.committed = constraint_entry(sweep.pin, timing_type, sweep.rise, point.first, point.second);
            search.plan = constraint_plan(setup, sweep, {point}, chain_neighbours(1));
            search.plan.lows.assign(1, search.committed - 8e-12);
            search.plan.width = 16e-12;
            search.job = bisection_job(name, constraint_deck(setup, cell, sweep, {point}, search.plan,
                                                             setup.grid.bisection_step_limit),
                                       search.plan);
            return search;
        }
        fail("sg13g2_sdfbbp_1 has no sweep " + name);
    }

    // Runs the searches and returns each answer, or a failure and no answer for a search that did
    // not finish
    std::vector<std::optional<double>> answers(const std::vector<NarrowSearch>& searches, SpiceRunner& runner) const
    {
        std::vector<SpiceJob> jobs;
        for (const NarrowSearch& search : searches)
            jobs.push_back(search.job);
        auto results = runner.run(jobs);
        std::vector<std::optional<double>> found;
        for (size_t j = 0; j < searches.size(); ++j) {
            if (!results[j].ok) {
                ADD_FAILURE() << searches[j].name << " did not finish its search: " << results[j].error;
                found.emplace_back();
                continue;
            }
            BisectionPoint point = read_bisection(results[j].lines, searches[j].plan, searches[j].name).at(0);
            std::printf("%s: search %.3f ps, committed %.3f ps (%+.3f ps), %ld transients\n", searches[j].name.c_str(),
                        ps(point.answer), ps(searches[j].committed), ps(point.answer - searches[j].committed),
                        results[j].transients);
            found.push_back(point.answer);
        }
        return found;
    }

    // Each search at 80 ps on both pins within 1 ps of the committed value, twice the search's
    // resolution
    void expect_committed(const std::vector<std::string>& names) const
    {
        std::pair<double, double> point{80e-12, 80e-12};
        std::vector<NarrowSearch> searches;
        for (const std::string& name : names)
            searches.push_back(narrow_search(name, point));
        SpiceRunner runner(setup.kit, folder.path.string(), 3);
        auto found = answers(searches, runner);
        for (size_t j = 0; j < searches.size(); ++j) {
            if (found[j]) {
                EXPECT_NEAR(*found[j], searches[j].committed, 1e-12) << searches[j].name;
            }
        }
        std::printf("transients %ld\n", runner.counts().transients_started);
    }

    CharacterizeSetup setup;
    CellDescription cell;
    TemporaryFolder folder;
};

// The launch through the scan mux, SCD with SCE high and SCE with D and SCD apart, at 40 ps and
// 8 fF, the middle of the table and one of the three points at which the product picks the side
// state of the whole table.
TEST_F(ScanFlopOutsideSample, ClockArcThroughTheScanMux)
{
    double slew = 40e-12, load = 8e-15;
    const CellArc& arc = arc_of(cell, "CLK", "Q");
    auto sides = clock_arc_sides(cell, arc);
    std::vector<ClockSide> scan{side_of(sides, "SCD", {{"D", 1}, {"SCE", 1}}), side_of(sides, "SCE", {{"D", 1}, {"SCD", 0}})};

    SpiceRunner runner(setup.kit, folder.path.string(), 3);
    std::vector<SpiceJob> jobs;
    for (const ClockSide& side : scan)
        jobs.push_back(counted_job(side_text(side.pin, side.levels),
                                   clock_arc_deck(setup, cell, arc, {{slew, load}}, setup.grid.step_limit, side), 1,
                                   clock_arc_keys()));
    jobs.push_back(counted_job("own SCD launch",
                               render("scan_flop_scd_launch.sp", {{"ramp", spice_number(slew / 0.6)},
                                                                  {"load", spice_number(load)}}),
                               1, {"qbefore", "qafter", "tin", "tout", "delay"}));
    auto results = runner.run(jobs);
    for (size_t j = 0; j < jobs.size(); ++j)
        ASSERT_TRUE(results[j].ok) << "CLK to Q, " << jobs[j].name << " did not run: " << results[j].error;

    double rise = delay_entry(cell.name, "Q", "CLK", "rising_edge", "cell_rise", slew, load);
    double fall = delay_entry(cell.name, "Q", "CLK", "rising_edge", "cell_fall", slew, load);
    double rise_slew = delay_entry(cell.name, "Q", "CLK", "rising_edge", "rise_transition", slew, load);
    double fall_slew = delay_entry(cell.name, "Q", "CLK", "rising_edge", "fall_transition", slew, load);
    std::vector<PointResult> product;
    for (size_t n = 0; n < scan.size(); ++n) {
        product.push_back(clock_arc_point(results[n].points.at(0), setup.header, setup.vdd,
                                          "sg13g2_sdfbbp_1 CLK to Q, " + jobs[n].name));
        const PointResult& point = product.back();
        std::printf("CLK to Q, %s: cell_rise %.3f ps, cell_fall %.3f ps, rise_transition %.3f ps, fall_transition "
                    "%.3f ps; committed %.3f, %.3f, %.3f and %.3f ps\n",
                    jobs[n].name.c_str(), ps(point.delay_rise), ps(point.delay_fall), ps(point.transition_rise),
                    ps(point.transition_fall), ps(rise), ps(fall), ps(rise_slew), ps(fall_slew));
    }

    const TaggedPoint& own = results[2].points.at(0);
    ASSERT_LT(own.at("qbefore"), 0.1 * setup.vdd) << "the priming pulse did not store SCD = 0";
    ASSERT_GT(own.at("qafter"), 0.9 * setup.vdd) << "the launch did not move Q to SCD = 1";
    std::printf("CLK to Q rise launching SCD: product %.3f ps, own deck %.3f ps (%+.3f ps)\n", ps(product[0].delay_rise),
                ps(own.at("delay")), ps(product[0].delay_rise - own.at("delay")));

    // Measured by this test: SCD launching gives 313.19, 264.86, 43.01 and 34.89 ps, each the
    // committed figure, and SCE launching lies within 0.02 ps of them. Run in all six side states
    // at this point the deck spread by 0.51 ps, so a swap between launching pins is not told
    // apart, but a side that launches nothing fails its deck. The committed cell_rise and
    // cell_fall differ by 48 ps.
    for (const PointResult& point : product) {
        EXPECT_NEAR(point.delay_rise, rise, 0.1e-12);
        EXPECT_NEAR(point.delay_fall, fall, 0.1e-12);
        EXPECT_NEAR(point.transition_rise, rise_slew, 0.1e-12);
        EXPECT_NEAR(point.transition_fall, fall_slew, 0.1e-12);
    }
    // Measured by this test: product 313.19 ps at its 4 ps step, own deck 313.10 ps at 1 ps. The
    // product holds its tables to 0.5 ps against the 1 ps step.
    EXPECT_NEAR(product[0].delay_rise, own.at("delay"), 0.5e-12);
    std::printf("transients %ld\n", runner.counts().transients_started);
}

// Setup of SCD with SCE high, and of SCE with D high and SCD low, the larger of SCE's two cases
// on its rising edge at this point.
TEST_F(ScanFlopOutsideSample, SetupThroughTheScanMux)
{
    // Measured by this test: each search ends on the committed value (157.77 ps for SCD, 210.97 ps
    // for SCE), which the window's 0.5 ps steps hold. The same decks over the whole window gave
    // 157.81 and 210.55 ps, and the other case of SCE 139.26 ps. The committed fall_constraint
    // lies 48 ps above for SCD and 40 ps below for SCE, so 1 ps, twice the search's resolution,
    // catches a swapped edge or case. SCE held low in the case of SCD stores nothing, which fails
    // the search.
    expect_committed({"setup_rising SCD rise, D=0 SCE=1", "setup_rising SCE rise, D=1 SCD=0"});
}

// SET_B to Q and to Q_N in all 16 side states at 40 ps and 8 fF along the input edge that the
// committed SET_B names, each figure's largest over the states against the committed table, and
// the CLK high state against an own deck.
TEST_F(ScanFlopOutsideSample, PresetArcs)
{
    double slew = 40e-12, load = 8e-15;
    CommittedEdge edge = committed_edge(cell.name, "SET_B", slew);
    setup.input_edge = edge.shape;
    SideState own_side{{"CLK", 1}, {"D", 0}, {"SCD", 0}, {"SCE", 0}};

    std::string points;
    double start = 4e-9;
    for (size_t k = 0; k < edge.times.size(); ++k)
        points += (k ? " " : "") + spice_number(start + edge.times[k]) + " " +
                  spice_number((1 - edge.shape.voltages[k]) * setup.vdd);
    SpiceRunner runner(setup.kit, folder.path.string(), 3);
    std::vector<SpiceJob> jobs;
    std::vector<std::vector<SideState>> states;
    for (const char* output : {"Q", "Q_N"}) {
        const CellArc& arc = arc_of(cell, "SET_B", output);
        states.push_back(clear_arc_sides(cell, arc));
        std::vector<std::pair<double, double>> runs(states.back().size(), {slew, load});
        jobs.push_back(counted_job(std::string("SET_B to ") + output,
                                   clear_arc_deck(setup, cell, arc, runs, states.back(), setup.grid.step_limit),
                                   static_cast<int>(runs.size()), clear_arc_keys()));
    }
    jobs.push_back(counted_job("own SET_B to Q",
                               render("scan_flop_preset_delay.sp", {{"ramp", spice_number(slew / 0.6)},
                                                                    {"load", spice_number(load)},
                                                                    {"edge", points}}),
                               1, {"qbefore", "qafter", "tin", "tout", "delay"}));
    auto results = runner.run(jobs);
    for (size_t j = 0; j < jobs.size(); ++j)
        ASSERT_TRUE(results[j].ok) << jobs[j].name << " did not run: " << results[j].error;

    // every state, the largest of each figure and the CLK high state of the own deck
    std::vector<PointResult> worst;
    PointResult own_state;
    for (size_t n = 0; n < 2; ++n) {
        const CellArc& arc = arc_of(cell, "SET_B", n == 0 ? "Q" : "Q_N");
        std::vector<PointResult> runs;
        for (const TaggedPoint& point : results[n].points) {
            runs.push_back(clear_arc_point(point, setup.header, setup.vdd, arc, "sg13g2_sdfbbp_1 " + jobs[n].name));
            const SideState& side = states[n].at(static_cast<size_t>(point.index));
            const PointResult& run = runs.back();
            std::printf("%s, %s: %.3f ps, %.3f ps\n", jobs[n].name.c_str(), side_text("", side).c_str(),
                        ps(n == 0 ? run.delay_rise : run.delay_fall),
                        ps(n == 0 ? run.transition_rise : run.transition_fall));
            if (n == 0 && side == own_side)
                own_state = run;
        }
        ASSERT_EQ(runs.size(), states[n].size()) << jobs[n].name;
        worst.push_back(worst_of_states(runs, jobs[n].name));
    }
    const PointResult& q = worst[0];
    const PointResult& qn = worst[1];
    double q_rise = delay_entry(cell.name, "Q", "SET_B", "preset", "cell_rise", slew, load);
    double q_slew = delay_entry(cell.name, "Q", "SET_B", "preset", "rise_transition", slew, load);
    double qn_fall = delay_entry(cell.name, "Q_N", "SET_B", "clear", "cell_fall", slew, load);
    double qn_slew = delay_entry(cell.name, "Q_N", "SET_B", "clear", "fall_transition", slew, load);
    const TaggedPoint& own = results[2].points.at(0);
    ASSERT_LT(own.at("qbefore"), 0.1 * setup.vdd) << "the clock edge did not store D = 0";
    ASSERT_GT(own.at("qafter"), 0.9 * setup.vdd) << "SET_B did not set the flop";

    std::printf("SET_B to Q: largest cell_rise %.3f ps, rise_transition %.3f ps; committed %.3f and %.3f ps; CLK high "
                "%.3f ps, own deck %.3f ps (%+.3f ps)\n",
                ps(q.delay_rise), ps(q.transition_rise), ps(q_rise), ps(q_slew), ps(own_state.delay_rise),
                ps(own.at("delay")), ps(own_state.delay_rise - own.at("delay")));
    std::printf("SET_B to Q_N: largest cell_fall %.3f ps, fall_transition %.3f ps; committed %.3f and %.3f ps\n",
                ps(qn.delay_fall), ps(qn.transition_fall), ps(qn_fall), ps(qn_slew));

    // Measured by this test: the largest over the states are 156.37 and 41.97 ps to Q (CLK high) and
    // 120.74 and 43.01 ps to Q_N (CLK low, the delay and the slew from different states), each the
    // committed figure. The 16 states spread by 0.20 ps on Q_N, while the two outputs differ by
    // 36 ps. The CLK high state gives 156.37 ps at its 4 ps step and the own deck 156.33 ps at 1 ps.
    EXPECT_NEAR(q.delay_rise, q_rise, 0.1e-12);
    EXPECT_NEAR(q.transition_rise, q_slew, 0.1e-12);
    EXPECT_NEAR(qn.delay_fall, qn_fall, 0.1e-12);
    EXPECT_NEAR(qn.transition_fall, qn_slew, 0.1e-12);
    EXPECT_NEAR(own_state.delay_rise, own.at("delay"), 0.5e-12);
    std::printf("transients %ld\n", runner.counts().transients_started);
}

// Recovery of SET_B with the scan mux on D after a clock pulse, and its removal with SCE high and
// CLK held low from power-up, the larger case of each
TEST_F(ScanFlopOutsideSample, PresetRecoveryAndRemoval)
{
    // Measured by this test: each search ends on the committed value, 32.16 ps for recovery and
    // 34.72 ps for removal. The removal after a clock pulse gave 28.72 ps, 6.0 ps shorter, and with
    // SCE low and CLK held low 34.22 ps, which 1 ps cannot tell apart. The committed RESET_B
    // figures are 76.75 and -44.60 ps, and RESET_B held in place of SET_B clears the flop before
    // the edge, which fails the search.
    expect_committed({"recovery_rising SET_B rise, SCD=0 SCE=0", "removal_rising SET_B rise, SCD=0 SCE=1, CLK held low"});
}

// Removal of SET_B and RESET_B with the pin low from power-up and CLK low until the edge under
// test, at the points that tests/cases/constraints/removal_clock_low.txt lists. At the latest
// release that the committed removal table and the unseen-point bound allow, the flop must stay
// set or cleared. At the release that the committed recovery table calls enough, it must capture
// D, which shows that the clock edge of the deck reaches the master.
TEST_F(ScanFlopOutsideSample, RemovalWithTheClockHeldLow)
{
    struct Row {
        std::string pin;
        double pin_slew = 0, clock_slew = 0;
        double committed = 0, latest = 0, recovery = 0;
    };
    std::vector<Row> rows;
    std::istringstream text(read_text("tests/cases/constraints/removal_clock_low.txt"));
    std::string line;
    for (int number = 1; std::getline(text, line); ++number) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        Row row;
        double pin_ps = 0, clock_ps = 0;
        std::string rest;
        if (!(fields >> row.pin >> pin_ps >> clock_ps) || (fields >> rest) || (row.pin != "SET_B" && row.pin != "RESET_B") ||
            !(pin_ps > 0) || !(clock_ps > 0))
            FAIL() << "removal_clock_low.txt line " << number << " is not a pin and two slews: " << line;
        // as the index reads them, in ns
        row.pin_slew = pin_ps / 1000 * 1e-9;
        row.clock_slew = clock_ps / 1000 * 1e-9;
        row.committed = constraint_entry(row.pin, "removal_rising", true, row.pin_slew, row.clock_slew);
        row.recovery = constraint_entry(row.pin, "recovery_rising", true, row.pin_slew, row.clock_slew);
        // the latest boundary b that the bound lets the table hold, b = committed + allowed(b)
        row.latest = row.committed;
        for (int k = 0; k < 20; ++k)
            row.latest = row.committed + setup.bounds.constraint_unseen.allowed(row.latest);
        rows.push_back(row);
    }
    ASSERT_FALSE(rows.empty()) << "removal_clock_low.txt lists no point";

    auto deck = [&](const Row& row, double release) {
        bool set = row.pin == "SET_B";
        double tc = 3.4e-9, pin_ramp = row.pin_slew / 0.6, clock_ramp = row.clock_slew / 0.6;
        double stop = tc + std::max(release, 0.0) + pin_ramp + 1e-9;
        std::string wave = "pwl(0 0 " + spice_number(tc + release - pin_ramp / 2) + " 0 " +
                           spice_number(tc + release + pin_ramp / 2) + " {vdd})";
        return render("scan_flop_removal_clock_low.sp",
                      {{"pin", row.pin},
                       {"pin_ramp", spice_number(pin_ramp)},
                       {"clock_ramp", spice_number(clock_ramp)},
                       {"release", spice_number(release)},
                       {"d_level", set ? "0" : "{vdd}"},
                       {"set_wave", set ? wave : "{vdd}"},
                       {"reset_wave", set ? "{vdd}" : wave},
                       {"edge_start", spice_number(tc - clock_ramp / 2)},
                       {"stop", spice_number(stop)},
                       {"last", spice_number(stop - 1e-12)}});
    };
    SpiceRunner runner(setup.kit, folder.path.string(), 3);
    std::vector<SpiceJob> jobs;
    for (const Row& row : rows) {
        std::string where = row.pin + " at " + spice_number(row.pin_slew) + " and CLK at " + spice_number(row.clock_slew);
        jobs.push_back(counted_job(where + ", latest release", deck(row, row.latest), 1, {"qbefore", "qmin", "qmax", "qend"}));
        jobs.push_back(counted_job(where + ", early release", deck(row, -row.recovery), 1,
                                   {"qbefore", "qmin", "qmax", "qend"}));
    }
    auto results = runner.run(jobs);
    double band = 0.1 * setup.vdd;
    for (size_t r = 0; r < rows.size(); ++r) {
        const Row& row = rows[r];
        double forced = row.pin == "SET_B" ? setup.vdd : 0;
        ASSERT_TRUE(results[2 * r].ok) << jobs[2 * r].name << " did not run: " << results[2 * r].error;
        ASSERT_TRUE(results[2 * r + 1].ok) << jobs[2 * r + 1].name << " did not run: " << results[2 * r + 1].error;
        const TaggedPoint& late = results[2 * r].points.at(0);
        const TaggedPoint& early = results[2 * r + 1].points.at(0);
        std::printf("%s: committed %.2f ps, release at %.2f ps gives Q from %.3f to %.3f V, at %.2f ps Q ends at %.3f V\n",
                    jobs[2 * r].name.c_str(), ps(row.committed), ps(row.latest), late.at("qmin"), late.at("qmax"),
                    ps(-row.recovery), early.at("qend"));
        ASSERT_NEAR(late.at("qbefore"), forced, band) << jobs[2 * r].name << ": the pin did not force Q from power-up";
        EXPECT_NEAR(late.at("qmin"), forced, band) << jobs[2 * r].name << ": Q left the forced level";
        EXPECT_NEAR(late.at("qmax"), forced, band) << jobs[2 * r].name << ": Q left the forced level";
        EXPECT_NEAR(early.at("qend"), setup.vdd - forced, band) << jobs[2 * r + 1].name << ": the flop did not capture D";
    }
    std::printf("transients %ld\n", runner.counts().transients_started);
}
