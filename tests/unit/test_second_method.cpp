// The product's pin capacitance, internal energy and leakage of sg13g2_buf_4 against a second method.
#include "characterize/cell.hpp"
#include "characterize/combinational.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"
#include "plan/plan.hpp"
#include "spice/deck.hpp"
#include "spice/runner.hpp"

#include "typical_setup.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace headtail;
namespace fs = std::filesystem;

class SecondMethod : public ::testing::Test {
protected:
    void SetUp() override
    {
        setup = typical_setup();
        cell = read_cell("cells/sg13g2_buf_4.toml");

        std::string pattern = (fs::temp_directory_path() / "second_method_XXXXXX").string();
        if (::mkdtemp(pattern.data()) == nullptr)
            fail("cannot make a temporary folder from " + pattern);
        folder = pattern;
    }

    void TearDown() override { fs::remove_all(folder); }

    std::string render(const std::string& name, std::map<std::string, std::string> values) const
    {
        values["netlist"] = setup.kit.stdcell_spice();
        values["vdd"] = spice_number(setup.vdd);
        return render_template_file("tests/cases/second_method/" + name, values);
    }

    CharacterizeSetup setup;
    CellDescription cell;
    std::string folder;
};

TEST_F(SecondMethod, InputCapacitanceAgainstSmallSignal)
{
    // a slow ramp at the smallest load is quasi-static
    double slew = 2e-9, load = setup.grid.load_first;
    const int biases = 31;
    double frequency = 1e6;
    SpiceRunner runner(setup.kit, folder, 2);
    auto results = runner.run({
        job_of("buf_4/capacitance",
               comb_sweep_deck(setup, cell, cell.arcs.at(0), {{slew, load}}, setup.grid.step_limit), 1,
               comb_sweep_keys()),
        job_of("buf_4/ac_capacitance",
               render("ac_capacitance.sp", {{"load", spice_number(load)}, {"biases", std::to_string(biases)},
                                            {"frequency", spice_number(frequency)}}),
               biases, {"bias", "cin"}),
    });
    require_ok(results);
    PointResult product = point_from_measures(results[0].points.at(0), setup.header, setup.vdd, cell.arcs.at(0).sense,
                                              "sg13g2_buf_4 slew 2 ns");

    // charge is the integral of C over the bias, here between the slew thresholds and over the whole swing
    std::vector<double> bias, cin;
    for (const TaggedPoint& point : results[1].points) {
        bias.push_back(point.at("bias"));
        cin.push_back(point.at("cin"));
    }
    double low = setup.header.slew_lower_rise() * setup.vdd, high = setup.header.slew_upper_rise() * setup.vdd;
    double window = integral(bias, cin, low, high) / (high - low);
    double average = integral(bias, cin, 0, setup.vdd) / setup.vdd;

    std::cout << "pin A capacitance: product rise " << product.capacitance_rise * 1e15 << " fF, fall "
              << product.capacitance_fall * 1e15 << " fF; small-signal average over " << biases << " biases from "
              << low << " to " << high << " V " << window * 1e15 << " fF (rise "
              << 100 * relative(product.capacitance_rise, window) << "%, fall "
              << 100 * relative(product.capacitance_fall, window) << "%); whole swing product rise "
              << product.swing_capacitance_rise * 1e15 << " fF, fall " << product.swing_capacitance_fall * 1e15
              << " fF, small-signal " << average * 1e15 << " fF\n";
    // Measured: between the thresholds rise 5.379 fF and fall 5.378 fF against 5.442 fF
    // small-signal (-1.2%), over the swing 4.523 fF and 4.522 fF against 4.560 fF (-0.8%). A
    // slow ramp draws more between the thresholds than over the swing, as the small-signal
    // figures do, because the capacitance peaks between the thresholds.
    EXPECT_NEAR(product.capacitance_rise, window, 0.10 * window);
    EXPECT_NEAR(product.capacitance_fall, window, 0.10 * window);
    EXPECT_NEAR(product.swing_capacitance_rise, average, 0.10 * average);
    EXPECT_NEAR(product.swing_capacitance_fall, average, 0.10 * average);
}

TEST_F(SecondMethod, InternalEnergyAgainstSupplyWaveform)
{
    // the smallest load, where the supply current rings hardest after an edge
    double slew = 40e-12, load = setup.grid.load_first;
    std::string wave_path = (fs::path(folder) / "supply.txt").string();
    std::string deck = comb_sweep_deck(setup, cell, cell.arcs.at(0), {{slew, load}}, setup.grid.step_limit);
    size_t destroy = deck.find("  destroy all");
    ASSERT_NE(destroy, std::string::npos);
    deck.insert(destroy, "  set wr_singlescale\n  wrdata " + wave_path + " i(vvdd) v(out)\n");

    SpiceRunner runner(setup.kit, folder, 1);
    auto results = runner.run({job_of("buf_4/energy", deck, 1, comb_sweep_keys())});
    require_ok(results);
    const TaggedPoint& point = results[0].points.at(0);
    PointResult product =
        point_from_measures(point, setup.header, setup.vdd, cell.arcs.at(0).sense, "sg13g2_buf_4 energy");
    Waveform wave = read_waveform(wave_path, 2);
    HandEnergy by_hand = energy_by_hand(
        wave, {{point.at("t1"), point.at("t2")}, {point.at("t2"), point.at("tstop")}}, setup.vdd, load);
    double by_hand_rise = by_hand.rise, by_hand_fall = by_hand.fall;

    std::cout << "static supply current of the deck before t1, t2, tstop: " << point.at("idd0") * 1e9 << ", "
              << point.at("idd1") * 1e9 << ", " << point.at("idd2") * 1e9 << " nA\n";
    std::cout << "internal energy at slew " << slew * 1e12 << " ps, load " << load * 1e15 << " fF: product rise "
              << product.energy_rise * 1e15 << " fJ, fall " << product.energy_fall * 1e15 << " fJ; from "
              << wave.time.size() << " supply samples rise " << by_hand_rise * 1e15 << " fJ, fall "
              << by_hand_fall * 1e15 << " fJ (rise " << 100 * relative(product.energy_rise, by_hand_rise)
              << "%, fall " << 100 * relative(product.energy_fall, by_hand_fall) << "%)\n";
    EXPECT_NEAR(product.energy_rise, by_hand_rise, 0.02 * std::fabs(by_hand_rise));
    EXPECT_NEAR(product.energy_fall, by_hand_fall, 0.02 * std::fabs(by_hand_fall));
}

TEST_F(SecondMethod, LeakageAgainstSettledTransient)
{
    double hold = 5e-9;
    SpiceRunner runner(setup.kit, folder, 2);
    auto results = runner.run({
        job_of("buf_4/leakage", leakage_deck(setup, cell), static_cast<int>(cell.leakage.size()), leakage_keys(cell)),
        job_of("buf_4/leakage_transient", render("leakage_transient.sp", {{"hold", spice_number(hold)}}), 1,
               {"low", "high", "pin_high"}),
    });
    require_ok(results);

    // the input source at VDD delivers the gate leakage too
    const TaggedPoint& settled = results[1].points.at(0);
    for (const TaggedPoint& point : results[0].points) {
        const LeakageState& state = cell.leakage.at(point.index);
        bool high = state.levels.at("A") == 1;
        double current = settled.at(high ? "high" : "low");
        double power = setup.vdd * (current + (high ? settled.at("pin_high") : 0));
        double product_current = point.at("idd");
        double product_power = leakage_power(point, cell, state, setup.vdd);
        std::cout << "leakage when " << state.when << ": product idd " << product_current * 1e12 << " pA, "
                  << product_power * 1e12 << " pW; settled transient " << current * 1e12 << " pA, " << power * 1e12
                  << " pW (" << 100 * relative(product_current, current) << "%, "
                  << 100 * relative(product_power, power) << "%)\n";
        EXPECT_NEAR(product_current, current, 0.05 * std::fabs(current)) << state.when;
        EXPECT_NEAR(product_power, power, 0.05 * std::fabs(power)) << state.when;
    }
}
