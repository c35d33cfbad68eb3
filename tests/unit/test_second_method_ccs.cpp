// CCS vectors of sg13g2_buf_8 played back into their load in a second simulation, and the receiver
// capacitance of its A pin by hand from the same run's charge.
#include "characterize/ccs.hpp"
#include "characterize/cell.hpp"
#include "characterize/combinational.hpp"
#include "liberty/current.hpp"
#include "spice/deck.hpp"
#include "spice/runner.hpp"

#include "temporary_folder.hpp"
#include "typical_setup.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <string>
#include <vector>

using namespace headtail;

namespace {

std::string playback_deck(const CurrentVector& vector, double start, double vdd, const Thresholds& thresholds)
{
    // no current before the first sample or after the last, as OpenSTA holds the output there
    std::string pwl = "0 0 " + spice_number(vector.times.front() - 1e-15) + " 0";
    for (size_t k = 0; k < vector.times.size(); ++k)
        pwl += " " + spice_number(vector.times[k]) + " " + spice_number(vector.currents[k]);
    pwl += " " + spice_number(vector.times.back() + 1e-15) + " 0";
    auto level = [&](double fraction) { return spice_number(fraction * vdd); };
    return render_template_file("tests/cases/second_method/ccs_playback.sp",
                                {{"load", spice_number(vector.load)},
                                 {"pwl", pwl},
                                 {"start", spice_number(start)},
                                 {"step", spice_number(0.05e-12)},
                                 {"stop", spice_number(vector.times.back() + 10e-12)},
                                 {"end", spice_number(vector.times.back() + 5e-12)},
                                 {"delay_level", level(thresholds.delay)},
                                 {"lower_level", level(thresholds.lower)},
                                 {"upper_level", level(thresholds.upper)}});
}

}  // namespace

TEST(SecondMethodCcs, VectorsPlayedBackAgainstTheNldmPoint)
{
    CharacterizeSetup setup = typical_setup();
    CellDescription cell = read_cell("cells/sg13g2_buf_8.toml");
    const CellArc& arc = cell.arcs.at(0);
    int dense = setup.grid.ccs_window_samples;
    std::vector<std::pair<double, double>> points{{5e-12, 0.5e-15}, {160e-12, 128e-15}};
    TemporaryFolder folder;
    SpiceRunner runner(setup.kit, folder.path.string(), 2);

    SpiceJob sweep = job_of("buf_8/waves", comb_sweep_deck(setup, cell, arc, points, setup.grid.step_limit, dense),
                            static_cast<int>(points.size()), comb_sweep_keys());
    sweep.record_tag = "HW";
    auto results = runner.run({sweep});
    require_ok(results);
    auto waves = read_dense_waves(results[0].lines, static_cast<int>(points.size()), dense, "buf_8/waves");

    const LibertyHeader& header = setup.header;
    Thresholds rise{header.output_threshold_rise(), header.slew_lower_rise(), header.slew_upper_rise(), header.slew_derate()};
    Thresholds fall{header.output_threshold_fall(), header.slew_lower_fall(), header.slew_upper_fall(), header.slew_derate()};
    std::vector<SpiceJob> playbacks;
    std::vector<CurrentVector> vectors;
    std::vector<PointResult> measured;
    for (const TaggedPoint& tagged : results[0].points) {
        PointResult point = point_from_measures(tagged, header, setup.vdd, arc.sense, "buf_8");
        for (bool rising : {true, false}) {
            const DenseWave& wave = waves[tagged.index][rising ? 0 : 1];
            CurrentVector vector = current_vector(wave, point.slew, point.load,
                                                  rising ? point.reference_rise : point.reference_fall, rising,
                                                  setup.vdd, rising ? rise : fall, setup.grid.ccs_samples, "buf_8");
            playbacks.push_back(job_of("buf_8/playback", playback_deck(vector, rising ? 0 : setup.vdd, setup.vdd,
                                                                       rising ? rise : fall),
                                       1, {"tdelay", "tlower", "tupper", "vend"}));
            vectors.push_back(vector);
            measured.push_back(point);
        }
    }
    auto played = runner.run(playbacks);
    require_ok(played);

    for (size_t n = 0; n < vectors.size(); ++n) {
        const CurrentVector& vector = vectors[n];
        bool rising = n % 2 == 0;
        const PointResult& point = measured[n];
        const TaggedPoint& result = played[n].points.at(0);
        double delay = result.at("tdelay") - vector.reference_time;
        double slew = std::fabs(result.at("tupper") - result.at("tlower")) * header.slew_derate();
        double nldm_delay = rising ? point.delay_rise : point.delay_fall;
        double nldm_slew = rising ? point.transition_rise : point.transition_fall;
        RebuiltEdge rebuilt = rebuild_edge(vector, rising, setup.vdd, rising ? rise : fall, "buf_8");
        std::cout << "buf_8 " << (rising ? "rise" : "fall") << " slew " << point.slew * 1e12 << " ps load "
                  << point.load * 1e15 << " fF: NLDM delay " << nldm_delay * 1e12 << " slew " << nldm_slew * 1e12
                  << " ps; played back " << delay * 1e12 << ", " << slew * 1e12 << " ps; rebuilt "
                  << rebuilt.delay * 1e12 << ", " << rebuilt.slew * 1e12 << " ps; end " << result.at("vend")
                  << " V; charge error " << 100 * charge_error(vector) << "%\n";
        EXPECT_NEAR(delay, nldm_delay, 1e-12);
        EXPECT_NEAR(slew, nldm_slew, 1e-12);
        EXPECT_NEAR(rebuilt.delay, nldm_delay, 1e-12);
        EXPECT_NEAR(rebuilt.slew, nldm_slew, 1e-12);
        EXPECT_LE(charge_error(vector), charge_limit);
        EXPECT_NEAR(result.at("vend"), rising ? setup.vdd : 0, 0.01 * setup.vdd);
    }

    // receiver capacitance by hand at the first slew: the halves of the swing are 0.6 V each
    const TaggedPoint& first = results[0].points.at(0);
    PointResult product = point_from_measures(first, header, setup.vdd, arc.sense, "buf_8");
    double c1_rise = -first.at("qlo1") / 0.6, c2_rise = -first.at("qhi1") / 0.6;
    double c1_fall = first.at("qlo2") / 0.6, c2_fall = first.at("qhi2") / 0.6;
    std::cout << "receiver capacitance of A at 5 ps: rise " << c1_rise * 1e15 << ", " << c2_rise * 1e15 << " fF, fall "
              << c1_fall * 1e15 << ", " << c2_fall * 1e15 << " fF; pin capacitance rise "
              << product.capacitance_rise * 1e15 << ", fall " << product.capacitance_fall * 1e15 << " fF\n";
    EXPECT_NEAR(product.receiver_1_rise, c1_rise, 1e-3 * c1_rise);
    EXPECT_NEAR(product.receiver_2_rise, c2_rise, 1e-3 * c2_rise);
    EXPECT_NEAR(product.receiver_1_fall, c1_fall, 1e-3 * c1_fall);
    EXPECT_NEAR(product.receiver_2_fall, c2_fall, 1e-3 * c2_fall);
}
