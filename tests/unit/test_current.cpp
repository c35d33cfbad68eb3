#include "characterize/ccs.hpp"
#include "kit/error.hpp"
#include "liberty/current.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

using namespace headtail;

namespace {

const double vdd = 1.2;

// 0.1 mA at its peak over 200 ps into 10 fF: 10 fC
CurrentVector triangle(double voltage_change)
{
    CurrentVector vector;
    vector.slew = 20e-12;
    vector.load = 10e-15;
    vector.times = {0, 100e-12, 200e-12};
    vector.currents = {0, 1e-4, 0};
    vector.voltage_change = voltage_change;
    return vector;
}

// I = 0.1 mA into 10 fF for 120 ps swings 1.2 V; the ramp starts at 50 ps, the input crosses at 20 ps
CurrentVector ramp(bool rising, double duration = 120e-12)
{
    CurrentVector vector;
    vector.slew = 20e-12;
    vector.load = 10e-15;
    vector.reference_time = 20e-12;
    for (int k = 0; k <= 6; ++k) {
        vector.times.push_back(50e-12 + k * duration / 6);
        vector.currents.push_back(rising ? 1e-4 : -1e-4);
    }
    vector.voltage_change = rising ? vdd : -vdd;
    return vector;
}

// v = vdd (1 - exp(-(t - t0) / tau)) from t0 = 30 ps with tau = 20 ps, on 400 points up to the
// settled level, or its mirror
const double t0 = 30e-12, tau = 20e-12;

DenseWave exponential(bool rising, double from = 0, double settled = settled_fraction)
{
    double to = t0 + tau * std::log(1 / settled);
    DenseWave wave;
    for (int k = 0; k < 400; ++k) {
        double t = from + k * (to - from) / 399;
        double swing = t <= t0 ? 0 : vdd * (1 - std::exp(-(t - t0) / tau));
        wave.time.push_back(t);
        wave.voltage.push_back(rising ? swing : vdd - swing);
    }
    return wave;
}

// time at which the exponential has swung a fraction of vdd
double swung_at(double fraction) { return t0 - tau * std::log(1 - fraction); }

bool holds_time(const CurrentVector& vector, double time)
{
    for (double t : vector.times)
        if (std::fabs(t - time) < 1e-14)
            return true;
    return false;
}

// 2 points, 2 edges, 3 samples each
std::string wave_lines(int skip_point = -1, int skip_edge = -1, int skip_sample = -1)
{
    std::string lines;
    for (int point = 0; point < 2; ++point)
        for (int edge = 1; edge <= 2; ++edge)
            for (int sample = 0; sample < 3; ++sample)
                if (point != skip_point || edge != skip_edge || sample != skip_sample)
                    lines += "HW sample " + std::to_string(point) + " " + std::to_string(edge) + " " +
                             std::to_string(sample) + " t=" + std::to_string(sample) + "e-11 v=0." +
                             std::to_string(sample) + "\n";
    return lines;
}

}  // namespace

TEST(CurrentVector, ChargeErrorAgainstLimit)
{
    EXPECT_NEAR(vector_charge(triangle(1)), 10e-15, 1e-27);
    EXPECT_NEAR(charge_error(triangle(1)), 0, 1e-12);

    // charge 0.99 % and 1.01 % above the load's
    EXPECT_LE(charge_error(triangle(1 / 1.0099)), charge_limit);
    EXPECT_GT(charge_error(triangle(1 / 1.0101)), charge_limit);

    CurrentVector doubled = triangle(1);
    for (double& current : doubled.currents)
        current *= 2;
    EXPECT_NEAR(charge_error(doubled), 1, 1e-12);

    CurrentVector swapped = triangle(1);
    for (double& current : swapped.currents)
        current = -current;
    EXPECT_NEAR(charge_error(swapped), 2, 1e-12);
    EXPECT_THROW(check_current_vector(swapped, true, "buf_4"), Error);
    EXPECT_NO_THROW(check_current_vector(triangle(1), true, "buf_4"));
}

TEST(CurrentVector, CheckRefusesBrokenVectors)
{
    auto refused = [](CurrentVector vector, bool rising) {
        try {
            check_current_vector(vector, rising, "buf_4 A to X");
        } catch (const Error& error) {
            return std::string(error.what()).find("buf_4 A to X") != std::string::npos;
        }
        return false;
    };
    double nan = std::numeric_limits<double>::quiet_NaN();
    double infinity = std::numeric_limits<double>::infinity();

    CurrentVector single = triangle(1);
    single.times = {0};
    single.currents = {1e-4};
    EXPECT_TRUE(refused(single, true));

    CurrentVector uneven = triangle(1);
    uneven.currents.pop_back();
    EXPECT_TRUE(refused(uneven, true));

    CurrentVector not_a_number = triangle(1);
    not_a_number.currents[1] = nan;
    EXPECT_TRUE(refused(not_a_number, true));

    CurrentVector endless = triangle(1);
    endless.times[2] = infinity;
    EXPECT_TRUE(refused(endless, true));

    CurrentVector equal = triangle(1);
    equal.times[2] = equal.times[1];
    EXPECT_TRUE(refused(equal, true));

    CurrentVector decreasing = triangle(1);
    decreasing.times[2] = 50e-12;
    EXPECT_TRUE(refused(decreasing, true));

    // a positive charge on a falling output, and a negative one on a rising output
    EXPECT_TRUE(refused(triangle(1), false));
    EXPECT_TRUE(refused(ramp(false), true));
    EXPECT_FALSE(refused(ramp(false), false));
}

TEST(RebuildEdge, ConstantCurrentRamp)
{
    // delay at 50 ps + share * 120 ps less 20 ps
    Thresholds wide{0.5, 0.1, 0.9, 1};
    RebuiltEdge rise = rebuild_edge(ramp(true), true, vdd, wide, "buf_4");
    EXPECT_NEAR(rise.delay, 90e-12, 1e-16);
    EXPECT_NEAR(rise.slew, 96e-12, 1e-16);

    // a falling output at 30 % of vdd has swung 70 %
    Thresholds narrow{0.3, 0.2, 0.8, 0.5};
    RebuiltEdge fall = rebuild_edge(ramp(false), false, vdd, narrow, "buf_4");
    EXPECT_NEAR(fall.delay, 114e-12, 1e-16);
    EXPECT_NEAR(fall.slew, 36e-12, 1e-16);
    RebuiltEdge narrow_rise = rebuild_edge(ramp(true), true, vdd, narrow, "buf_4");
    EXPECT_NEAR(narrow_rise.delay, 66e-12, 1e-16);
    EXPECT_NEAR(narrow_rise.slew, 36e-12, 1e-16);

    // 102 ps swings 85 % of vdd, short of the 90 % threshold
    EXPECT_THROW(rebuild_edge(ramp(true, 102e-12), true, vdd, wide, "buf_4"), Error);
    EXPECT_NO_THROW(rebuild_edge(ramp(true, 102e-12), true, vdd, narrow, "buf_4"));
}

TEST(CcsVector, ExponentialEdges)
{
    Thresholds thresholds{0.4, 0.1, 0.7, 1};
    double reference = 10e-12;
    for (bool rising : {true, false}) {
        SCOPED_TRACE(rising ? "rising" : "falling");
        // a falling output at level x has swung vdd - x
        auto crossing = [&](double fraction) { return swung_at(rising ? fraction : 1 - fraction); };
        CurrentVector vector =
            current_vector(exponential(rising), 20e-12, 10e-15, reference, rising, vdd, thresholds, 24, "buf_4");
        ASSERT_EQ(vector.times.size(), 24u);
        ASSERT_EQ(vector.currents.size(), 24u);
        for (size_t k = 1; k < vector.times.size(); ++k)
            EXPECT_GT(vector.times[k], vector.times[k - 1]);

        // first sample within a dense step of t0
        EXPECT_NEAR(vector.times.front(), t0, 0.4e-12);
        for (double fraction : {0.1, 0.4, 0.7})
            EXPECT_TRUE(holds_time(vector, crossing(fraction))) << fraction;

        RebuiltEdge edge = rebuild_edge(vector, rising, vdd, thresholds, "buf_4");
        EXPECT_NEAR(edge.delay, crossing(0.4) - reference, rebuilt_limit);
        EXPECT_NEAR(edge.slew, std::fabs(crossing(0.7) - crossing(0.1)), rebuilt_limit);
        EXPECT_LE(charge_error(vector), charge_limit);
    }
}

TEST(CcsVector, RefusesBadWindows)
{
    Thresholds thresholds{0.5, 0.2, 0.8, 1};
    auto vector_of = [&](const DenseWave& wave, int samples) {
        return current_vector(wave, 20e-12, 10e-15, 0, true, vdd, thresholds, samples, "buf_4");
    };
    EXPECT_NO_THROW(vector_of(exponential(true), 24));

    // the window opens 5 ps after the output left its rail
    EXPECT_THROW(vector_of(exponential(true, t0 + 5e-12), 24), Error);

    // the window closes at 5 % short of the rail
    EXPECT_THROW(vector_of(exponential(true, 0, 0.05), 24), Error);

    EXPECT_THROW(vector_of(exponential(true), 1000), Error);
}

TEST(ReadDenseWaves, ParsesAndRefuses)
{
    auto waves = read_dense_waves(wave_lines(), 2, 3, "sweep.log");
    ASSERT_EQ(waves.size(), 2u);
    EXPECT_DOUBLE_EQ(waves[1][1].time[2], 2e-11);
    EXPECT_DOUBLE_EQ(waves[1][1].voltage[1], 0.1);

    std::string good = wave_lines();
    EXPECT_THROW(read_dense_waves(wave_lines(1, 2, 1), 2, 3, "sweep.log"), Error);
    EXPECT_THROW(read_dense_waves(good + "HW sample 0 1 2 t=3e-11 v=0.2\n", 2, 3, "sweep.log"), Error);
    EXPECT_THROW(read_dense_waves(good + "HW sample 0 3 0 t=0e-11 v=0.0\n", 2, 3, "sweep.log"), Error);
    EXPECT_THROW(read_dense_waves(wave_lines(0, 1, 1) + "HW sample 0 1 1 t=1e-11 v=abc\n", 2, 3, "sweep.log"),
                 Error);
    EXPECT_THROW(read_dense_waves(wave_lines(0, 1, 2) + "HW sample 0 1 2 t=1e-11 v=0.2\n", 2, 3, "sweep.log"),
                 Error);
}
