#include "characterize/combinational.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"

#include <gtest/gtest.h>

#include <map>
#include <string>

using namespace headtail;

namespace {

const double vdd = 1.2;
const double load = 10e-15;

LibertyHeader typical_header()
{
    return read_liberty_header(open_kit("ihp-sg13g2").stdcell_liberty("typ_1p20V_25C"));
}

// Both edge windows last 2 ns and leak 2 nA on average, 4e-18 C each.
TaggedPoint measures(double vbegin, double vend1, double vend2, double qdd1, double qdd2)
{
    std::map<std::string, double> values{
        {"slew", 50e-12},  {"load", load},       {"t1", 50e-12},    {"t2", 2050e-12},  {"tstop", 4050e-12},
        {"in1", 90e-12},   {"out1", 125e-12},    {"lo1", 120e-12},  {"hi1", 150e-12},  {"vbegin", vbegin},
        {"vend1", vend1},  {"qdd1", qdd1},       {"qin1", -2.4e-15}, {"idd0", -1e-9},  {"idd1", -3e-9},
        {"in2", 2100e-12}, {"out2", 2128e-12},   {"lo2", 2140e-12}, {"hi2", 2115e-12}, {"vend2", vend2},
        {"qdd2", qdd2},    {"qin2", 2.16e-15},   {"idd2", -1e-9},
        {"qlo1", -1.32e-15}, {"qhi1", -1.08e-15}, {"qlo2", 1.26e-15}, {"qhi2", 0.9e-15},
        {"inlo1", 62e-12},   {"inhi1", 118e-12},  {"qslew1", -1.584e-15},
        {"inhi2", 2062e-12}, {"inlo2", 2118e-12}, {"qslew2", 1.368e-15},
    };
    TaggedPoint point;
    for (const std::string& key : comb_sweep_keys()) {
        auto value = values.find(key);
        if (value == values.end())
            fail("no value for key " + key);
        point.values[key] = value->second;
    }
    if (point.values.size() != values.size())
        fail("comb_sweep_keys() lacks a key of the hand-built point");
    return point;
}

}  // namespace

TEST(PointFromMeasures, PositiveUnate)
{
    LibertyHeader header = typical_header();
    ASSERT_DOUBLE_EQ(header.slew_derate(), 1);
    PointResult result = point_from_measures(measures(0, 1.2, 0, -30e-15, -5e-15), header, vdd, "positive_unate", "buf_4");

    EXPECT_DOUBLE_EQ(result.slew, 50e-12);
    EXPECT_DOUBLE_EQ(result.load, load);
    EXPECT_NEAR(result.delay_rise, 35e-12, 1e-18);
    EXPECT_NEAR(result.transition_rise, 30e-12, 1e-18);
    EXPECT_NEAR(result.delay_fall, 28e-12, 1e-18);
    EXPECT_NEAR(result.transition_fall, 25e-12, 1e-18);

    // 1.2 * (30 fC - 0.004 fC) - 10 fF * 1.44 V^2, and 1.2 * (5 fC - 0.004 fC)
    EXPECT_NEAR(result.energy_rise, 21.5952e-15, 1e-21);
    EXPECT_NEAR(result.energy_fall, 5.9952e-15, 1e-21);

    // between the slew thresholds, 0.72 V, and over the whole swing
    EXPECT_NEAR(result.capacitance_rise, 2.2e-15, 1e-21);
    EXPECT_NEAR(result.capacitance_fall, 1.9e-15, 1e-21);
    EXPECT_NEAR(result.swing_capacitance_rise, 2e-15, 1e-21);
    EXPECT_NEAR(result.swing_capacitance_fall, 1.8e-15, 1e-21);

    // receiver halves around the 50% threshold, 0.6 V each
    EXPECT_NEAR(result.receiver_1_rise, 2.2e-15, 1e-21);
    EXPECT_NEAR(result.receiver_2_rise, 1.8e-15, 1e-21);
    EXPECT_NEAR(result.receiver_1_fall, 2.1e-15, 1e-21);
    EXPECT_NEAR(result.receiver_2_fall, 1.5e-15, 1e-21);

    // the input's delay threshold from the start of its ramp
    EXPECT_NEAR(result.reference_rise, 40e-12, 1e-18);
    EXPECT_NEAR(result.reference_fall, 50e-12, 1e-18);
}

TEST(PointFromMeasures, NegativeUnate)
{
    LibertyHeader header = typical_header();
    PointResult result = point_from_measures(measures(1.2, 0, 1.2, -5e-15, -30e-15), header, vdd, "negative_unate", "inv_1");

    EXPECT_NEAR(result.delay_fall, 35e-12, 1e-18);
    EXPECT_NEAR(result.transition_fall, 30e-12, 1e-18);
    EXPECT_NEAR(result.delay_rise, 28e-12, 1e-18);
    EXPECT_NEAR(result.transition_rise, 25e-12, 1e-18);

    // the supply charges the load on the second edge, where the output rises
    EXPECT_NEAR(result.energy_fall, 5.9952e-15, 1e-21);
    EXPECT_NEAR(result.energy_rise, 21.5952e-15, 1e-21);

    EXPECT_NEAR(result.capacitance_rise, 2.2e-15, 1e-21);
    EXPECT_NEAR(result.capacitance_fall, 1.9e-15, 1e-21);
    EXPECT_NEAR(result.receiver_1_rise, 2.2e-15, 1e-21);
    EXPECT_NEAR(result.reference_fall, 40e-12, 1e-18);
    EXPECT_NEAR(result.reference_rise, 50e-12, 1e-18);
}

TEST(PointFromMeasures, AgainstSenseThrows)
{
    LibertyHeader header = typical_header();
    EXPECT_THROW(point_from_measures(measures(1.2, 0, 1.2, -5e-15, -30e-15), header, vdd, "positive_unate", "buf_4"),
                 Error);
    EXPECT_THROW(point_from_measures(measures(0, 1.2, 0, -30e-15, -5e-15), header, vdd, "negative_unate", "inv_1"),
                 Error);
}

TEST(PointFromMeasures, PartialSwingThrows)
{
    LibertyHeader header = typical_header();
    EXPECT_THROW(point_from_measures(measures(0, 0.6, 0, -30e-15, -5e-15), header, vdd, "positive_unate", "buf_4"),
                 Error);
    EXPECT_THROW(point_from_measures(measures(0, 1.2, 0.6, -30e-15, -5e-15), header, vdd, "positive_unate", "buf_4"),
                 Error);
}
