// The RESET_B arcs of sg13g2_dfrbp_1 in the slower of the two clock levels, at points of
// tests/cases/sequential/dfrbp_1_clear_clock_level.txt, against the committed library
#include "characterize/combinational.hpp"
#include "kit/error.hpp"
#include "report/bounds.hpp"
#include "spice/deck.hpp"
#include "spice/runner.hpp"

#include "committed_library.hpp"
#include "temporary_folder.hpp"
#include "typical_setup.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <algorithm>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace headtail;
using namespace headtail::committed;

namespace {

struct ClearRow {
    std::string output;   // Q falls, Q_N rises
    double slew = 0, load = 0;
};

std::vector<ClearRow> clear_rows(const std::string& path)
{
    std::vector<ClearRow> rows;
    std::istringstream text(read_text(path));
    std::string line;
    for (int number = 1; std::getline(text, line); ++number) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        ClearRow row;
        double slew_ps = 0, load_ff = 0;
        std::string rest;
        if (!(fields >> row.output >> slew_ps >> load_ff) || (fields >> rest) || (row.output != "Q" && row.output != "Q_N") ||
            !(slew_ps > 0) || !(load_ff > 0))
            fail(path + " line " + std::to_string(number) + " is not an output, a slew and a load: " + line);
        row.slew = slew_ps * 1e-12;
        row.load = load_ff * 1e-15;
        rows.push_back(row);
    }
    if (rows.empty())
        fail(path + " lists no point");
    return rows;
}

double ps(double seconds) { return seconds * 1e12; }

}  // namespace

TEST(FlopClearStates, GarbledRowsFail)
{
    TemporaryFolder folder;
    for (const char* text : {"Q 7.1\n", "Q 7.1 5.7 extra\n", "QN 7.1 5.7\n", "Q -7.1 5.7\n", "# only a comment\n"})
        EXPECT_THROW(clear_rows(folder.write("rows.txt", text)), Error) << text;
    EXPECT_EQ(clear_rows(folder.write("rows.txt", "Q_N 7.1 5.7\n")).size(), 1u);
    EXPECT_THROW(clear_rows(folder.path.string() + "/missing.txt"), Error);
}

TEST(FlopClearStates, WorstOfStatesInEitherOrder)
{
    // the clock-low state has the longer delay and slew here, and the other state the larger energy
    PointResult high, low;
    high.slew = low.slew = 7.1e-12;
    high.load = low.load = 5.7e-15;
    high.delay_rise = 211.7e-12, high.transition_rise = 44.0e-12, high.energy_rise = 3e-15;
    low.delay_rise = 219.2e-12, low.transition_rise = 57.5e-12, low.energy_rise = 2e-15;
    for (const std::vector<PointResult>& runs : {std::vector<PointResult>{high, low}, std::vector<PointResult>{low, high}}) {
        PointResult worst = worst_of_states(runs, "test");
        EXPECT_DOUBLE_EQ(worst.delay_rise, 219.2e-12);
        EXPECT_DOUBLE_EQ(worst.transition_rise, 57.5e-12);
        EXPECT_DOUBLE_EQ(worst.energy_rise, 3e-15);
        EXPECT_DOUBLE_EQ(worst.delay_fall, 0);
    }

    // the longest delay with the shorter slew
    low.transition_rise = 40e-12;
    EXPECT_DOUBLE_EQ(worst_of_states({low, high}, "test").transition_rise, 44.0e-12);
    EXPECT_DOUBLE_EQ(worst_of_states({low, high}, "test").delay_rise, 219.2e-12);

    PointResult other = high;
    other.load = 45e-15;
    EXPECT_THROW(worst_of_states({high, other}, "test"), Error);
    EXPECT_THROW(worst_of_states({}, "test"), Error);
}

TEST(FlopClearStates, KeptStatesAreEachLargestSomewhere)
{
    // delays at three points, where the clock-low state (1) starts faster and is the slower one above
    std::vector<std::vector<double>> delays{{224.6e-12, 224.1e-12}, {211.7e-12, 219.2e-12}, {343.5e-12, 361.5e-12}};
    EXPECT_EQ(kept_states(delays, 2, "test"), (std::vector<size_t>{0, 1}));
    std::vector<std::vector<double>> swapped{{224.1e-12, 224.6e-12}, {219.2e-12, 211.7e-12}, {361.5e-12, 343.5e-12}};
    EXPECT_EQ(kept_states(swapped, 2, "test"), (std::vector<size_t>{0, 1}));
    EXPECT_EQ(kept_states({{1e-12, 3e-12, 2e-12}, {1e-12, 2.5e-12, 2e-12}}, 3, "test"), (std::vector<size_t>{1}));

    EXPECT_THROW(kept_states({{1e-12, -1.0}}, 2, "test"), Error);
    EXPECT_THROW(kept_states({{1e-12}}, 2, "test"), Error);
    EXPECT_THROW(kept_states({{1e-12, std::nan("")}}, 2, "test"), Error);
    EXPECT_THROW(kept_states({}, 2, "test"), Error);
}

// Each row runs the clear from a stored 1 with the clock low and with it high, in an own deck at a
// 1 ps step, RESET_B falling along the committed edge of its 5 ps row stretched to the row's slew,
// the other output at 0.5 fF. The larger delay and the larger slew of the two levels are the arc's
// slowest at that point, and the committed tables must hold each within the unseen-point bound; a
// state faster than the table is not counted.
TEST(FlopClearStates, ClearArcsInTheSlowerClockState)
{
    CharacterizeSetup setup = typical_setup();
    TemporaryFolder folder;
    std::vector<ClearRow> rows = clear_rows("tests/cases/sequential/dfrbp_1_clear_clock_level.txt");
    const std::string cell = "sg13g2_dfrbp_1";
    CommittedEdge edge = committed_edge(cell, "RESET_B", 5e-12);
    const LibertyHeader& header = setup.header;
    double vdd = setup.vdd;

    std::vector<SpiceJob> jobs;
    for (const ClearRow& row : rows) {
        bool rises = row.output == "Q_N";
        std::string points;
        for (size_t k = 0; k < edge.shape.times.size(); ++k)
            points += (k ? " " : "") + spice_number(4e-9 + edge.shape.times[k] * row.slew) + " " +
                      spice_number((1 - edge.shape.voltages[k]) * vdd);
        for (bool clock_low : {true, false}) {
            std::map<std::string, std::string> values{
                {"netlist", setup.kit.stdcell_spice()},
                {"vdd", spice_number(vdd)},
                {"clock", clock_low ? "pulse(0 {vdd} 0.5n 50p 50p 1n 100n)" : "pwl(0 0 0.5n 0 0.55n {vdd})"},
                {"edge", points},
                {"q_load", spice_number(rises ? 0.5e-15 : row.load)},
                {"qn_load", spice_number(rises ? row.load : 0.5e-15)},
                {"out", rises ? "q_n" : "q"},
                {"direction", rises ? "rise" : "fall"},
                {"vin_delay", spice_number(header.delay_threshold_fall() * vdd)},
                {"vout_delay", spice_number((rises ? header.output_threshold_rise() : header.output_threshold_fall()) * vdd)},
                {"vout_lower", spice_number((rises ? header.slew_lower_rise() : header.slew_lower_fall()) * vdd)},
                {"vout_upper", spice_number((rises ? header.slew_upper_rise() : header.slew_upper_fall()) * vdd)},
                {"derate", spice_number(header.slew_derate())},
            };
            SpiceJob job = job_of(row.output + " at " + spice_number(row.slew) + " and " + spice_number(row.load) +
                                      (clock_low ? ", clock low" : ", clock high"),
                                  render_template_file("tests/cases/second_method/flop_clear_clock_level.sp", values), 1,
                                  {"vbefore", "vafter", "delay", "slew"});
            job.transients = 1;
            jobs.push_back(job);
        }
    }
    SpiceRunner runner(setup.kit, folder.path.string(), 3);
    auto results = runner.run(jobs);

    for (size_t r = 0; r < rows.size(); ++r) {
        const ClearRow& row = rows[r];
        bool rises = row.output == "Q_N";
        const TaggedPoint* states[2];
        for (size_t s = 0; s < 2; ++s) {
            ASSERT_TRUE(results[2 * r + s].ok) << jobs[2 * r + s].name << " did not run: " << results[2 * r + s].error;
            states[s] = &results[2 * r + s].points.at(0);
            ASSERT_NEAR(states[s]->at("vbefore"), rises ? 0 : vdd, 0.1 * vdd) << jobs[2 * r + s].name << ": no stored 1";
            ASSERT_NEAR(states[s]->at("vafter"), rises ? vdd : 0, 0.1 * vdd) << jobs[2 * r + s].name << ": no clear";
        }
        double slowest_delay = std::max(states[0]->at("delay"), states[1]->at("delay"));
        double slowest_slew = std::max(states[0]->at("slew"), states[1]->at("slew"));
        const char* type = rises ? "preset" : "clear";
        double delay = delay_table(cell, row.output, "RESET_B", type, rises ? "cell_rise" : "cell_fall")
                           .interpolate(row.slew, row.load);
        double slew = delay_table(cell, row.output, "RESET_B", type, rises ? "rise_transition" : "fall_transition")
                          .interpolate(row.slew, row.load);
        char where[80];
        std::snprintf(where, sizeof where, "RESET_B to %s at %.1f ps and %.2f fF", row.output.c_str(), ps(row.slew),
                      row.load * 1e15);
        std::printf("%s: clock low %.2f ps, %.2f ps; clock high %.2f ps, %.2f ps; table %.2f ps, %.2f ps; delay "
                    "%+.2f of %.2f ps, slew %+.2f of %.2f ps\n",
                    where, ps(states[0]->at("delay")), ps(states[0]->at("slew")), ps(states[1]->at("delay")),
                    ps(states[1]->at("slew")), ps(delay), ps(slew), ps(delay - slowest_delay),
                    ps(setup.bounds.unseen.allowed(slowest_delay)), ps(slew - slowest_slew),
                    ps(setup.bounds.unseen.allowed(slowest_slew)));
        EXPECT_TRUE(setup.bounds.unseen.holds(delay, slowest_delay)) << where << " delay";
        EXPECT_TRUE(setup.bounds.unseen.holds(slew, slowest_slew)) << where << " slew";
    }
    std::printf("transients %ld\n", runner.counts().transients_started);
}
