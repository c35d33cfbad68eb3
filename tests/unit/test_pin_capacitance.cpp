// Pin capacitance between the slew thresholds, on the sweep deck and by hand.
#include "characterize/cell.hpp"
#include "characterize/combinational.hpp"
#include "characterize/pin_capacitance.hpp"
#include "kit/error.hpp"
#include "spice/deck.hpp"
#include "spice/runner.hpp"

#include "temporary_folder.hpp"
#include "typical_setup.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <iostream>
#include <string>
#include <vector>

using namespace headtail;

namespace {

using Point = std::pair<double, double>;

// The sweep deck of sg13g2_buf_4 with the cell replaced by a plain capacitor on the input, and
// an ideal copy of the input behind an RC on the output, so that every measure of the deck finds
// its edge.
std::string capacitor_deck(const CharacterizeSetup& setup, const std::vector<Point>& points, double capacitance)
{
    CellDescription cell = read_cell("cells/sg13g2_buf_4.toml");
    std::string deck = comb_sweep_deck(setup, cell, cell.arcs.at(0), points, setup.grid.step_limit);
    size_t instance = deck.find("\nxdut ");
    if (instance == std::string::npos)
        fail("the sweep deck has no xdut line");
    size_t end = deck.find('\n', instance + 1);
    return deck.replace(instance + 1, end - instance - 1,
                        "cpin in 0 " + spice_number(capacitance) + "\neout copy 0 in 0 1\nrout copy out 10k");
}

std::string without_line(std::string deck, const std::string& start)
{
    size_t at = deck.find(start);
    if (at == std::string::npos)
        fail("the deck has no line starting '" + start + "'");
    return deck.erase(at, deck.find('\n', at) + 1 - at);
}

}  // namespace

TEST(PinCapacitance, EdgeOrderAndSign)
{
    // a rising edge draws a negative charge from its source
    EXPECT_NEAR(edge_capacitance(1e-12, 2e-12, -0.72e-15, 0.72, true, "pin"), 1e-15, 1e-24);
    EXPECT_NEAR(edge_capacitance(1e-12, 2e-12, 0.72e-15, 0.72, false, "pin"), 1e-15, 1e-24);
    EXPECT_NO_THROW(edge_capacitance(1e-12, 1e-12 + 1e-18, 0.72e-15, 0.72, false, "pin"));
    EXPECT_THROW(edge_capacitance(1e-12, 1e-12, 0.72e-15, 0.72, false, "pin"), Error);
    EXPECT_THROW(edge_capacitance(2e-12, 1e-12, 0.72e-15, 0.72, false, "pin"), Error);
    EXPECT_THROW(edge_capacitance(1e-12, 2e-12, 0.72e-15, 0, false, "pin"), Error);
}

TEST(PinCapacitance, NearestSlewOnLogScale)
{
    // the geometric mean of 40 and 80 ps is 56.57 ps
    std::vector<double> slews{20e-12, 40e-12, 80e-12};
    EXPECT_EQ(nearest_slew(slews, 56.5e-12), 1u);
    EXPECT_EQ(nearest_slew(slews, 56.6e-12), 2u);
    EXPECT_EQ(nearest_slew(slews, 1e-12), 0u);
    EXPECT_THROW(nearest_slew({}, 40e-12), Error);
}

TEST(PinCapacitance, LinearCapacitorOnSweepDeck)
{
    CharacterizeSetup setup = typical_setup();
    const double capacitance = 5e-15;
    std::vector<Point> points{{5e-12, 0.5e-15}, {40e-12, 0.5e-15}, {320e-12, 0.5e-15}};
    std::string deck = capacitor_deck(setup, points, capacitance);

    TemporaryFolder folder;
    SpiceRunner runner(setup.kit, folder.path.string(), 2);
    auto results = runner.run({job_of("capacitor", deck, 3, comb_sweep_keys()),
                               job_of("capacitor without inhi1", without_line(deck, "  meas tran inhi1 "), 3,
                                      comb_sweep_keys())});
    ASSERT_TRUE(results[0].ok) << results[0].error;

    // Measured by this test: within 0.001% of 5 fF on both edges at 5, 40 and 320 ps, so 0.1% is
    // tight. The whole-swing figure, kept for comparison, was 0.36% low on the falling edge at 40 ps.
    for (const TaggedPoint& point : results[0].points) {
        PointResult result = point_from_measures(point, setup.header, setup.vdd, "positive_unate", "capacitor");
        std::cout << "capacitor at " << result.slew * 1e12 << " ps: rise " << result.capacitance_rise * 1e15
                  << " fF, fall " << result.capacitance_fall * 1e15 << " fF, whole swing rise "
                  << result.swing_capacitance_rise * 1e15 << " fF, fall " << result.swing_capacitance_fall * 1e15
                  << " fF\n";
        EXPECT_NEAR(result.capacitance_rise, capacitance, 1e-3 * capacitance);
        EXPECT_NEAR(result.capacitance_fall, capacitance, 1e-3 * capacitance);
        EXPECT_NEAR(result.swing_capacitance_rise, capacitance, 1e-2 * capacitance);
        EXPECT_NEAR(result.swing_capacitance_fall, capacitance, 1e-2 * capacitance);
    }

    // a deck that lost a measure fails, and so does a point without its value
    EXPECT_FALSE(results[1].ok);
    TaggedPoint point = results[0].points.at(0);
    point.values.erase("qslew2");
    EXPECT_THROW(point_from_measures(point, setup.header, setup.vdd, "positive_unate", "capacitor"), Error);
    point = results[0].points.at(0);
    point.values["inhi1"] = point.values["inlo1"];
    EXPECT_THROW(point_from_measures(point, setup.header, setup.vdd, "positive_unate", "capacitor"), Error);
}

TEST(PinCapacitance, InverterRiseAboveFall)
{
    CharacterizeSetup setup = typical_setup();
    CellDescription inverter;
    inverter.name = "sg13g2_inv_1";
    inverter.path = "sg13g2_inv_1 of the kit";
    inverter.pins = {{"A", "input", "", false}, {"Y", "output", "!A", false}};
    CellArc arc;
    arc.related = "A", arc.output = "Y", arc.sense = "negative_unate";
    inverter.arcs = {arc};

    TemporaryFolder folder;
    SpiceRunner runner(setup.kit, folder.path.string(), 1);
    std::vector<Point> points{{setup.grid.capacitance_slew, setup.grid.load_first}};
    auto results = runner.run({job_of("sg13g2_inv_1", comb_sweep_deck(setup, inverter, arc, points, setup.grid.step_limit),
                                      1, comb_sweep_keys())});
    require_ok(results);
    PointResult result = point_from_measures(results[0].points.at(0), setup.header, setup.vdd, arc.sense, "sg13g2_inv_1");
    std::cout << "sg13g2_inv_1 A at 40 ps and 0.5 fF: rise " << result.capacitance_rise * 1e15 << " fF, fall "
              << result.capacitance_fall * 1e15 << " fF; whole swing rise " << result.swing_capacitance_rise * 1e15
              << " fF, fall " << result.swing_capacitance_fall * 1e15 << " fF\n";

    // Measured by this test on ngspice 45: rise 3.375 fF and fall 3.242 fF between the thresholds,
    // 3.740 fF and 3.723 fF over the whole swing. The rising input draws 4.1% more, and we ask
    // for at least 1%.
    EXPECT_GT(result.capacitance_rise, 1.01 * result.capacitance_fall);
}
