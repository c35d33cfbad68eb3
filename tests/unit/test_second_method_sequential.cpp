// The product's leakage, pin capacitance, internal energy and clear delay of sg13g2_dfrbp_1 against a second method.
#include "characterize/cell.hpp"
#include "characterize/combinational.hpp"
#include "characterize/sequential.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"
#include "plan/plan.hpp"
#include "spice/deck.hpp"
#include "spice/runner.hpp"

#include "temporary_folder.hpp"
#include "typical_setup.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace headtail;
namespace fs = std::filesystem;

namespace {

const CellArc& arc_of(const CellDescription& cell, const std::string& related, const std::string& output)
{
    for (const CellArc& arc : cell.arcs)
        if (arc.related == related && arc.output == output)
            return arc;
    fail(cell.name + " has no arc from " + related + " to " + output);
}

}  // namespace

class SecondMethodSequential : public ::testing::Test {
protected:
    void SetUp() override
    {
        setup = typical_setup();
        cell = read_cell("cells/sg13g2_dfrbp_1.toml");
    }

    std::string render(const std::string& name, std::map<std::string, std::string> values) const
    {
        values["netlist"] = setup.kit.stdcell_spice();
        values["vdd"] = spice_number(setup.vdd);
        return render_template_file("tests/cases/second_method/" + name, values);
    }

    // The cell with only the named leakage state, or only the capacitance state of one pin, so
    // the state deck runs that one point.
    CellDescription with_leakage_state(const std::string& when) const
    {
        CellDescription one = cell;
        one.capacitance.clear();
        one.leakage.clear();
        for (const LeakageState& state : cell.leakage)
            if (state.when == when)
                one.leakage.push_back(state);
        if (one.leakage.size() != 1)
            fail(cell.name + " has no single leakage state " + when);
        return one;
    }

    CellDescription with_capacitance_state(const std::string& pin) const
    {
        CellDescription one = cell;
        one.leakage.clear();
        one.capacitance.clear();
        for (const CapacitanceState& state : cell.capacitance)
            if (state.pin == pin)
                one.capacitance.push_back(state);
        if (one.capacitance.size() != 1)
            fail(cell.name + " has no single capacitance state of " + pin);
        return one;
    }

    CharacterizeSetup setup;
    CellDescription cell;
    TemporaryFolder folder;
};

TEST_F(SecondMethodSequential, LeakageAgainstOperatingPoint)
{
    const std::string when = "!CLK&!D&RESET_B&Q&!Q_N";
    CellDescription one = with_leakage_state(when);
    const LeakageState& state = one.leakage.front();
    ASSERT_EQ(*state.stored, 1);

    SpiceRunner runner(setup.kit, folder.path.string(), 2);
    auto results = runner.run({
        state_job(setup, one),
        job_of("dfrbp_1/leakage_op", render("flop_leakage_op.sp", {}), 1,
               {"q", "qn", "idd", "iclk", "id", "ireset"}),
    });
    require_ok(results);
    auto edges = state_edges(results[0].lines, one, setup.slew_index.size(), "dfrbp_1/states");
    StateFigures figures = read_states(results[0].points, edges, one, setup, "dfrbp_1/states");
    ASSERT_EQ(figures.leakage.size(), 1u);
    double product = figures.leakage.front().second;

    // the operating point must hold the same stored bit
    const TaggedPoint& op = results[1].points.at(0);
    ASSERT_GT(op.at("q"), 0.9 * setup.vdd) << "the operating point does not settle at Q = 1";
    ASSERT_LT(op.at("qn"), 0.1 * setup.vdd) << "the operating point does not settle at Q_N = 0";

    // every source at VDD delivers power, the input sources at their level
    std::map<std::string, std::string> currents{{"CLK", "iclk"}, {"D", "id"}, {"RESET_B", "ireset"}};
    double power = setup.vdd * op.at("idd");
    for (const auto& [pin, key] : currents)
        power += state.levels.at(pin) * setup.vdd * op.at(key);

    // Measured: product 612.0 pW after its 400 us settle, operating point 610.6 pW (+0.23%). A
    // 20 us settle gave 615.7 pW (+0.84%), so the difference is the slow decay. The same inputs
    // with a stored 0 leak 474.9 pW (-22%), so 2% catches that and a factor of 2.
    std::cout << "leakage when " << when << ": product " << product * 1e12 << " pW; operating point " << power * 1e12
              << " pW (supply " << op.at("idd") * 1e12 << " pA, RESET_B " << op.at("ireset") * 1e12 << " pA) ("
              << 100 * relative(product, power) << "%)\n";
    EXPECT_NEAR(product, power, 0.02 * power);
}

TEST_F(SecondMethodSequential, InputCapacitanceAgainstSmallSignal)
{
    CellDescription one = with_capacitance_state("D");
    setup.slew_index.assign(1, setup.grid.capacitance_slew);
    std::string wave_path = (folder.path / "pin.txt").string();
    SpiceJob states = state_job(setup, one);
    size_t destroy = states.deck.find("  destroy all");
    ASSERT_NE(destroy, std::string::npos);
    states.deck.insert(destroy, "  set wr_singlescale\n  wrdata " + wave_path + " v(in_D) i(v_D)\n");
    const int biases = 61;
    double frequency = 1e6;
    SpiceRunner runner(setup.kit, folder.path.string(), 2);
    auto results = runner.run({
        states,
        job_of("dfrbp_1/ac_capacitance",
               render("flop_ac_capacitance.sp",
                      {{"biases", std::to_string(biases)}, {"frequency", spice_number(frequency)}}),
               biases, {"bias", "q", "cin"}),
    });
    require_ok(results);
    auto edges = state_edges(results[0].lines, one, setup.slew_index.size(), "dfrbp_1/states");
    StateFigures figures = read_states(results[0].points, edges, one, setup, "dfrbp_1/states");
    const InputPinModel& product = figures.inputs.at("D");
    const CapacitanceSweep& sweep = figures.capacitance.at("D");

    // Charge is the integral of C over the bias. The Miller peak of about 9 fF near 0.6 V needs 25 mV
    // steps, which agree with 5 mV steps within 0.1%, and we take 20 mV. Steps of 50 mV miss by 0.8%.
    // With CLK low the slave holds Q and is cut off from the master, so the stored bit of each
    // operating point does not load D.
    std::vector<double> bias, cin;
    for (const TaggedPoint& point : results[1].points) {
        bias.push_back(point.at("bias"));
        cin.push_back(point.at("cin"));
    }
    double low = setup.header.slew_lower_rise() * setup.vdd, high = setup.header.slew_upper_rise() * setup.vdd;
    double window = integral(bias, cin, low, high) / (high - low);
    double average = integral(bias, cin, 0, setup.vdd) / setup.vdd;
    const auto& points = results[1].points;

    // D rests low, so it rises after ta and falls after tb
    const TaggedPoint& state = results[0].points.at(0);
    Waveform wave = read_waveform(wave_path, 2);
    const std::vector<double>& pin = wave.columns[0];
    const std::vector<double>& current = wave.columns[1];
    auto crossing = [&](double level, double after) {
        for (size_t i = 1; i < wave.time.size(); ++i)
            if (wave.time[i - 1] >= after && (pin[i - 1] - level) * (pin[i] - level) <= 0 && pin[i] != pin[i - 1])
                return wave.time[i - 1] + (level - pin[i - 1]) / (pin[i] - pin[i - 1]) * (wave.time[i] - wave.time[i - 1]);
        fail("D never crosses " + std::to_string(level) + " V");
    };
    // the source's charge at each sample by the trapezoidal rule, which the simulator's own rule conserves
    std::vector<double> charge(wave.time.size(), 0.0);
    for (size_t i = 1; i < wave.time.size(); ++i)
        charge[i] = charge[i - 1] + 0.5 * (current[i] + current[i - 1]) * (wave.time[i] - wave.time[i - 1]);
    auto charge_between = [&](double from, double to) {
        return value_at(wave.time, charge, to) - value_at(wave.time, charge, from);
    };
    double by_hand_rise = -charge_between(crossing(low, state.at("ta")), crossing(high, state.at("ta"))) / (high - low);
    double by_hand_fall = charge_between(crossing(high, state.at("tb")), crossing(low, state.at("tb"))) / (high - low);

    std::cout << "pin D at " << sweep.slews[0] * 1e12 << " ps: product rise " << product.capacitance_rise * 1e15
              << " fF, fall " << product.capacitance_fall * 1e15 << " fF; from " << wave.time.size()
              << " samples rise " << by_hand_rise * 1e15 << " fF, fall " << by_hand_fall * 1e15 << " fF (rise "
              << 100 * relative(product.capacitance_rise, by_hand_rise) << "%, fall "
              << 100 * relative(product.capacitance_fall, by_hand_fall) << "%); small-signal from " << low << " to "
              << high << " V " << window * 1e15 << " fF\n";
    std::cout << "pin D over the swing: product rise " << sweep.swing_rise[0] * 1e15 << " fF, fall "
              << sweep.swing_fall[0] * 1e15 << " fF; small-signal at D = 0 " << cin.front() * 1e15 << " fF (Q "
              << points.front().at("q") << " V), at D = VDD " << cin.back() * 1e15 << " fF (Q "
              << points.back().at("q") << " V), average over " << biases << " biases " << average * 1e15 << " fF (rise "
              << 100 * relative(sweep.swing_rise[0], average) << "%, fall "
              << 100 * relative(sweep.swing_fall[0], average) << "%)\n";

    // Measured: between the thresholds the product gives rise 1.245 fF and fall 1.305 fF at 40 ps,
    // 1.446 fF and 1.448 fF at 160 ps and 1.704 fF and 1.663 fF at 320 ps, against 2.039 fF
    // small-signal, so the small-signal figure is no reference for the threshold window of this
    // pin. The window is held to the transient's own samples instead, which agree within 0.002%,
    // so 0.1% is tight. Over the swing the product gives 1.721 fF on both edges against 1.716 fF
    // small-signal (+0.3%), 1.203 fF at D = 0 with the operating point at Q = 1 and 1.259 fF at
    // D = VDD with Q = 0. 10% catches a factor of 2, an edge swap (which makes both figures
    // negative) and a figure as small as the mean of the two end biases (-28%).
    EXPECT_NEAR(product.capacitance_rise, by_hand_rise, 1e-3 * by_hand_rise);
    EXPECT_NEAR(product.capacitance_fall, by_hand_fall, 1e-3 * by_hand_fall);
    EXPECT_NEAR(sweep.swing_rise[0], average, 0.10 * average);
    EXPECT_NEAR(sweep.swing_fall[0], average, 0.10 * average);
}

TEST_F(SecondMethodSequential, ClockArcEnergyAgainstSupplyWaveform)
{
    double slew = 40e-12, load = 2e-15;
    const CellArc& arc = arc_of(cell, "CLK", "Q");
    std::string wave_path = (folder.path / "supply.txt").string();
    std::string deck = clock_arc_deck(setup, cell, arc, {{slew, load}}, setup.grid.step_limit);
    size_t destroy = deck.find("  destroy all");
    ASSERT_NE(destroy, std::string::npos);
    deck.insert(destroy, "  set wr_singlescale\n  wrdata " + wave_path + " i(vvdd) v(out)\n");

    SpiceRunner runner(setup.kit, folder.path.string(), 1);
    auto results = runner.run({job_of("dfrbp_1/clock_energy", deck, 1, clock_arc_keys())});
    require_ok(results);
    const TaggedPoint& point = results[0].points.at(0);
    PointResult product = clock_arc_point(point, setup.header, setup.vdd, "sg13g2_dfrbp_1 clock energy");
    Waveform wave = read_waveform(wave_path, 2);
    HandEnergy by_hand = energy_by_hand(
        wave, {{point.at("ta1"), point.at("tb1")}, {point.at("ta2"), point.at("tb2")}}, setup.vdd, load);
    double by_hand_rise = by_hand.rise, by_hand_fall = by_hand.fall;

    std::cout << "CLK to Q internal energy at slew " << slew * 1e12 << " ps, load " << load * 1e15
              << " fF: product rise " << product.energy_rise * 1e15 << " fJ, fall " << product.energy_fall * 1e15
              << " fJ; from " << wave.time.size() << " supply samples rise " << by_hand_rise * 1e15 << " fJ, fall "
              << by_hand_fall * 1e15 << " fJ (rise " << 100 * relative(product.energy_rise, by_hand_rise)
              << "%, fall " << 100 * relative(product.energy_fall, by_hand_fall) << "%); load C V^2 "
              << load * setup.vdd * setup.vdd * 1e15 << " fJ\n";
    // Measured: product rise 25.08 fJ and fall 25.66 fJ, by hand 25.07 fJ and 25.65 fJ (+0.03%).
    // The load's 2.88 fJ on the falling edge would move both by 11%, and rise and fall swapped
    // differ by 2.3%, so 1% catches both and a factor of 2.
    EXPECT_NEAR(product.energy_rise, by_hand_rise, 0.01 * std::fabs(by_hand_rise));
    EXPECT_NEAR(product.energy_fall, by_hand_fall, 0.01 * std::fabs(by_hand_fall));
}

TEST_F(SecondMethodSequential, ClearDelayAgainstOwnDeck)
{
    double slew = 40e-12, load = 2e-15;
    const CellArc& arc = arc_of(cell, "RESET_B", "Q");
    auto sides = clear_arc_sides(cell, arc);
    SpiceRunner runner(setup.kit, folder.path.string(), 2);
    auto results = runner.run({
        job_of("dfrbp_1/clear_sides",
               clear_arc_deck(setup, cell, arc, std::vector<std::pair<double, double>>(sides.size(), {slew, load}),
                              sides, setup.grid.step_limit),
               static_cast<int>(sides.size()), clear_arc_keys()),
        job_of("dfrbp_1/clear_delay",
               render("flop_clear_delay.sp", {{"ramp", spice_number(slew / 0.6)},
                                              {"load", spice_number(load)},
                                              {"half", spice_number(0.5 * setup.vdd)}}),
               1, {"qbefore", "qafter", "tin", "tout", "delay"}),
    });
    require_ok(results);

    // The product picks the slowest side state. Here CLK low is about 10 ps slower than CLK high,
    // and D moves the delay by less than 0.1 ps because the master does not reach Q while CLK is low.
    double slowest = -1, product = 0;
    SideState slowest_side;
    for (const TaggedPoint& tagged : results[0].points) {
        PointResult point = clear_arc_point(tagged, setup.header, setup.vdd, arc, "sg13g2_dfrbp_1 clear");
        const SideState& side = sides.at(tagged.index);
        std::cout << "product clear delay with CLK=" << side.at("CLK") << ", D=" << side.at("D") << ": "
                  << point.delay_fall * 1e12 << " ps\n";
        if (point.delay_fall > slowest) {
            slowest = point.delay_fall;
            slowest_side = side;
        }
        if (side.at("CLK") == 0 && side.at("D") == 1)
            product = point.delay_fall;
    }
    EXPECT_EQ(slowest_side.at("CLK"), 0);

    const TaggedPoint& own = results[1].points.at(0);
    ASSERT_GT(own.at("qbefore"), 0.9 * setup.vdd) << "the clock pulse did not store a 1";
    ASSERT_LT(own.at("qafter"), 0.1 * setup.vdd) << "RESET_B did not clear the flop";
    double delay = own.at("delay");

    std::cout << "RESET_B to Q clear delay at slew " << slew * 1e12 << " ps, load " << load * 1e15
              << " fF with CLK low and D high: product " << product * 1e12 << " ps; own deck " << delay * 1e12
              << " ps (" << (product - delay) * 1e12 << " ps)\n";
    // Measured: product 252.00 ps, own deck 252.12 ps
    EXPECT_NEAR(product, delay, 2e-12);
}
