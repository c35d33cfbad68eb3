// Edge shapes: a hand edge, stretched 20% to 80% times, refusals, and Q and a sweep input in ngspice.
#include "characterize/driver_shape.hpp"

#include "characterize/cell.hpp"
#include "kit/error.hpp"
#include "spice/runner.hpp"

#include "temporary_folder.hpp"
#include "typical_setup.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>
#include <toml++/toml.hpp>

#include <cmath>
#include <cstdio>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace headtail;

namespace {

constexpr double vdd = 1.2;

const LibertyHeader& header()
{
    static const LibertyHeader typical = typical_setup().header;
    return typical;
}

// A rising edge like a flop's Q: a dip below the rail, a fast rise and a slow tail to the rail.
DenseWave hand_edge(bool rising)
{
    DenseWave wave;
    for (int k = 0; k <= 6000; ++k) {
        double t = k * 0.1e-12;
        double x = (t - 150e-12) / 12e-12;
        double share = 1 / (1 + std::exp(-x)) - 0.03 * std::exp(-0.5 * (x + 5) * (x + 5));
        if (x > 0)
            share -= 0.1 * x / 8 * std::exp(-x / 8) * 1 / (1 + std::exp(-x));
        wave.time.push_back(t);
        wave.voltage.push_back(rising ? share * vdd : (1 - share) * vdd);
    }
    return wave;
}

// First crossing of a share by linear interpolation, for the hand checks
double crossing(const DenseWave& wave, double share, bool rising)
{
    for (size_t k = 1; k < wave.time.size(); ++k) {
        double a = rising ? wave.voltage[k - 1] / vdd : 1 - wave.voltage[k - 1] / vdd;
        double b = rising ? wave.voltage[k] / vdd : 1 - wave.voltage[k] / vdd;
        if (a < share && b >= share)
            return wave.time[k - 1] + (wave.time[k] - wave.time[k - 1]) * (share - a) / (b - a);
    }
    fail("no crossing");
}

std::string failure_of(const DenseWave& wave)
{
    try {
        edge_shape(wave, true, vdd, header(), "hand");
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

// The slews of the typical grid and the Q slews of the CI twins
std::vector<double> test_slews()
{
    std::vector<double> slews = typical_setup().slew_index;
    for (double slew : {21.91e-12, 27.02e-12, 33.22e-12, 44.27e-12})
        slews.push_back(slew);
    return slews;
}

void expect_stretched_slews(const EdgeShape& shape)
{
    std::vector<double> slews = test_slews();
    Table2D table = stretched_shape(shape, slews, header());
    ASSERT_EQ(table.index_2, shape.voltages);
    for (size_t i = 0; i < slews.size(); ++i) {
        double span = time_at_share(table, i, header().slew_upper_rise()) -
                      time_at_share(table, i, header().slew_lower_rise());
        EXPECT_NEAR(span * header().slew_derate(), slews[i], 0.1e-12) << "slew " << slews[i];
        EXPECT_DOUBLE_EQ(table.values(i, 0), 0);
    }
}

}  // namespace

TEST(DriverShape, HandEdge)
{
    for (bool rising : {true, false}) {
        DenseWave wave = hand_edge(rising);
        EdgeShape shape = edge_shape(wave, rising, vdd, header(), "hand");
        double lower = crossing(wave, 0.2, rising), upper = crossing(wave, 0.8, rising);
        double span = upper - lower;
        ASSERT_EQ(shape.voltages, shape_voltages(header()));
        for (size_t k = 1; k + 1 < shape.voltages.size(); ++k) {
            double t = crossing(wave, shape.voltages[k], rising);
            EXPECT_NEAR(shape.times[k] - shape.times[1], (t - crossing(wave, shape.voltages[1], rising)) / span, 1e-6)
                << "share " << shape.voltages[k];
        }
        double end = crossing(wave, 1 - end_fraction, rising);
        EXPECT_NEAR(shape.times.back() - shape.times[1], (end - crossing(wave, shape.voltages[1], rising)) / span,
                    1e-6);

        // the last time on the starting rail before the 20% point, after the dip
        size_t last = 0;
        for (size_t k = 0; wave.time[k] < lower; ++k)
            if ((rising ? wave.voltage[k] / vdd : 1 - wave.voltage[k] / vdd) <= rail_fraction)
                last = k;
        ASSERT_DOUBLE_EQ(shape.voltages[5], 0.2);
        double start = crossing(wave, 0.2, rising) - shape.times[5] * span;
        EXPECT_GE(start, wave.time[last]);
        EXPECT_LE(start, wave.time[last + 1]);
        EXPECT_GT(start, 95e-12);
    }
}

TEST(DriverShape, StretchedSlewIsTheIndexSlew)
{
    expect_stretched_slews(edge_shape(hand_edge(true), true, vdd, header(), "hand"));
    expect_stretched_slews(ramp_shape(header()));
}

TEST(DriverShape, RampAndMean)
{
    EdgeShape ramp = ramp_shape(header());
    ASSERT_EQ(ramp.times.size(), 2u);
    EXPECT_NEAR(ramp.times[1], 1 / 0.6, 1e-12);
    EXPECT_NEAR(shape_length(ramp, header()), 1 / 0.6, 1e-12);
    EXPECT_TRUE(ramp.ramp());

    EdgeShape rise = edge_shape(hand_edge(true), true, vdd, header(), "hand");
    EdgeShape slower = rise;
    for (double& t : slower.times)
        t *= 3;
    EdgeShape mean = mean_shape(rise, slower);
    for (size_t k = 0; k < mean.times.size(); ++k)
        EXPECT_DOUBLE_EQ(mean.times[k], 2 * rise.times[k]);
    EXPECT_THROW(mean_shape(rise, ramp), Error);
}

TEST(DriverShape, PointsOfAPwlSource)
{
    EdgeShape ramp = ramp_shape(header());
    EXPECT_EQ(shape_points(ramp, header(), "t1", true), "{t1+0*slew} {0*vdd} {t1+1.66666667*slew} {1*vdd}");
    EXPECT_EQ(shape_points(ramp, header(), "t2", false), "{t2+0*slew} {1*vdd} {t2+1.66666667*slew} {0*vdd}");
}

TEST(DriverShape, BrokenEdgesFail)
{
    // already off the rail where the window opens
    DenseWave late = hand_edge(true);
    late.time.erase(late.time.begin(), late.time.begin() + 1200);
    late.voltage.erase(late.voltage.begin(), late.voltage.begin() + 1200);
    EXPECT_NE(failure_of(late).find("already off its starting rail"), std::string::npos) << failure_of(late);

    // never within 1% of the final rail
    DenseWave short_edge = hand_edge(true);
    for (double& v : short_edge.voltage)
        v = std::min(v, 0.98 * vdd);
    EXPECT_NE(failure_of(short_edge).find("never reaches"), std::string::npos) << failure_of(short_edge);

    // a falling edge read as a rising one
    EXPECT_NE(failure_of(hand_edge(false)).find("never reaches"), std::string::npos);

    DenseWave empty;
    EXPECT_NE(failure_of(empty).find("incomplete"), std::string::npos);

    EdgeShape reversed = ramp_shape(header());
    std::swap(reversed.times[0], reversed.times[1]);
    EXPECT_THROW(stretched_shape(reversed, {20e-12}, header()), Error);
    EXPECT_THROW(stretched_shape(ramp_shape(header()), {0}, header()), Error);
}

TEST(DriverShape, MissingOrGarbledLinesFail)
{
    std::string line = "HT 0 ta1=3e-09 state1=0.0001 q1=3.2e-09 lo1=3.19e-09 hi1=3.21e-09 end1=3.2e-09 "
                       "ta2=6e-09 state2=1.1999 q2=6.2e-09 lo2=6.19e-09 hi2=6.21e-09 end2=6.2e-09\n";
    std::string samples;
    for (int e = 1; e <= 2; ++e)
        for (int j = 0; j < 3; ++j) {
            char text[96];
            std::snprintf(text, sizeof text, "HW sample 0 %d %d t=%g v=%g\n", e, j, (e * 3 + 0.1 * j) * 1e-9,
                          e == 1 ? 0.6 * j : 1.2 - 0.6 * j);
            samples += text;
        }
    auto read = [&](const std::string& lines) { return read_driver_shapes(lines, header(), vdd, 3, "hand"); };

    EXPECT_NO_THROW(read(line + samples));
    EXPECT_THROW(read(samples), Error);                       // no tagged line
    EXPECT_THROW(read(line), Error);                          // no samples
    std::string garbled = line;
    garbled.replace(garbled.find("q1=3.2e-09"), 10, "q1=3.2e-0x");
    EXPECT_THROW(read(garbled + samples), Error);
    std::string missing = samples;
    missing.erase(missing.find("HW sample 0 2 1"), missing.find("HW sample 0 2 2") - missing.find("HW sample 0 2 1"));
    EXPECT_THROW(read(line + missing), Error);
    std::string wrong_state = line;
    wrong_state.replace(wrong_state.find("state1=0.0001"), 13, "state1=1.1999");
    EXPECT_THROW(read(wrong_state + samples), Error);
}

TEST(DriverShape, FlopIntoBufferInNgspice)
{
    CharacterizeSetup setup = typical_setup();
    CellDescription launch = read_cell("cells/sg13g2_dfrbp_1.toml");
    CellDescription receiver = read_cell("cells/sg13g2_buf_4.toml");
    int samples = 1000;
    SpiceJob job;
    job.name = "sg13g2_dfrbp_1/Q-sg13g2_buf_4/A";
    job.deck = driver_shape_deck(setup, launch, receiver, "A", 40e-12, 1.7e-15, samples);
    job.points = 1;
    job.transients = 1;
    job.keys = driver_shape_keys();
    job.record_tag = "HW";
    EXPECT_THROW(driver_shape_deck(setup, launch, launch, "D", 40e-12, 1.7e-15, samples), Error);

    TemporaryFolder folder;
    SpiceRunner runner(setup.kit, folder.path.string(), 1);
    auto results = runner.run({job});
    require_ok(results);
    auto shapes = read_driver_shapes(results[0].lines, setup.header, setup.vdd, samples, job.name);
    EdgeShape mean = mean_shape(shapes[0], shapes[1]);
    for (const EdgeShape* shape : {&shapes[0], &shapes[1], &mean}) {
        expect_stretched_slews(*shape);
        // Q leaves its rail within one 20% to 80% time of the 20% point and settles within five
        EXPECT_LT(shape->times[1], shape->times[5]);
        EXPECT_LT(shape->times[5], 1);
        EXPECT_LT(shape->times.back(), 6);
    }
}

// The waveform that signoff simulates, in both configurations, is the input edge of the main plan,
// to the four decimals that the run prints.
TEST(DriverShape, SignoffWaveformIsThePlansInputEdge)
{
    CharacterizeSetup setup = typical_setup();
    TemporaryFolder folder;
    SpiceRunner runner(setup.kit, folder.path.string(), 1);
    std::ostringstream log;
    EdgeShape edge = measure_input_edge(setup, read_plan("plans/full.toml").input_edge, runner, log);
    std::cout << log.str();
    ASSERT_FALSE(edge.ramp());

    // the sample's configuration and the whole library's carry the same edge
    for (const char* path : {"signoff/headtail.toml", "signoff/library.toml"}) {
        toml::table config = toml::parse_file(path);
        const toml::array* waveform = config.at_path("models.waveform").as_array();
        ASSERT_NE(waveform, nullptr) << path << " has no [models] waveform";
        ASSERT_EQ(waveform->size(), edge.voltages.size()) << path;
        for (size_t k = 0; k < edge.voltages.size(); ++k) {
            const toml::array* point = (*waveform)[k].as_array();
            ASSERT_TRUE(point != nullptr && point->size() == 2) << path << " point " << k;
            auto time = (*point)[0].value<double>();
            auto share = (*point)[1].value<double>();
            ASSERT_TRUE(time && share) << path << " point " << k;
            EXPECT_NEAR(*time, edge.times[k], 0.6e-4) << path << " point " << k;
            EXPECT_NEAR(*share, edge.voltages[k], 1e-9) << path << " point " << k;
        }
    }
}

// The input of a combinational sweep point in ngspice, with the hand shape, has the point's slew
// as its 20% to 80% time on both edges.
TEST(DriverShape, SweepInputHasThePointsSlew)
{
    CharacterizeSetup setup = typical_setup();
    setup.input_edge = edge_shape(hand_edge(true), true, vdd, header(), "hand");
    setup.input_edge.source = "a hand shape";
    CellDescription cell = read_cell("cells/sg13g2_buf_4.toml");
    TemporaryFolder folder;
    std::vector<double> slews{21.91e-12, 160e-12};
    std::vector<SpiceJob> jobs;
    for (size_t n = 0; n < slews.size(); ++n) {
        std::string deck = comb_sweep_deck(setup, cell, cell.arcs.at(0), {{slews[n], 2e-15}}, setup.grid.step_limit);
        EXPECT_NE(deck.find("The input edge is\n* a hand shape"), std::string::npos);
        size_t destroy = deck.find("  destroy all");
        ASSERT_NE(destroy, std::string::npos);
        std::string path = (folder.path / ("input" + std::to_string(n) + ".txt")).string();
        deck.insert(destroy, "  set wr_singlescale\n  wrdata " + path + " v(in)\n");
        jobs.push_back(job_of("buf_4/input" + std::to_string(n), deck, 1, comb_sweep_keys()));
    }
    SpiceRunner runner(setup.kit, folder.path.string(), 2);
    require_ok(runner.run(jobs));

    for (size_t n = 0; n < slews.size(); ++n) {
        Waveform wave = read_waveform((folder.path / ("input" + std::to_string(n) + ".txt")).string(), 1);
        DenseWave input{wave.time, wave.columns[0]};
        for (bool rising : {true, false}) {
            DenseWave edge;
            double middle = 0.5 * (wave.time.front() + wave.time.back());
            for (size_t k = 0; k < input.time.size(); ++k)
                if ((input.time[k] < middle) == rising) {
                    edge.time.push_back(input.time[k]);
                    edge.voltage.push_back(input.voltage[k]);
                }
            double span = crossing(edge, header().slew_upper_rise(), rising) -
                          crossing(edge, header().slew_lower_rise(), rising);
            std::cout << "slew " << slews[n] * 1e12 << " ps, " << (rising ? "rising" : "falling") << " input: 20% to 80% "
                      << span * 1e12 << " ps\n";
            EXPECT_NEAR(span, slews[n], 0.1e-12);
        }
    }
}
