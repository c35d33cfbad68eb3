#include "characterize/ccs.hpp"

#include "kit/error.hpp"
#include "spice/measure.hpp"

#include <algorithm>
#include <cmath>

namespace headtail {

namespace {

// A voltage stray counts this many times a current stray of the same fraction.
constexpr double voltage_weight = 10;

}  // namespace

std::vector<std::array<DenseWave, 2>> read_dense_waves(const std::string& lines, int points, int samples,
                                                       const std::string& source)
{
    std::vector<RecordForm> forms{{"sample", 3, {{"t", "v"}}}};
    std::vector<std::array<DenseWave, 2>> waves(points);
    std::vector<std::array<std::vector<bool>, 2>> seen(points);
    for (auto& edges : seen)
        for (auto& flags : edges)
            flags.assign(samples, false);
    for (auto& edges : waves)
        for (DenseWave& wave : edges) {
            wave.time.assign(samples, 0);
            wave.voltage.assign(samples, 0);
        }

    for (const TaggedRecord& record : parse_records(lines, "HW", forms, source)) {
        int point = record.indexes[0], edge = record.indexes[1], sample = record.indexes[2];
        if (point >= points || edge < 1 || edge > 2 || sample >= samples)
            fail_at(source, record.line, "waveform sample outside the sweep's points, edges and samples");
        if (seen[point][edge - 1][sample])
            fail_at(source, record.line, "waveform sample printed twice");
        seen[point][edge - 1][sample] = true;
        DenseWave& wave = waves[point][edge - 1];
        wave.time[sample] = record.at("t");
        wave.voltage[sample] = record.at("v");
    }
    for (int point = 0; point < points; ++point)
        for (int edge = 0; edge < 2; ++edge) {
            for (int sample = 0; sample < samples; ++sample)
                if (!seen[point][edge][sample])
                    fail_at(source, 0, "point " + std::to_string(point) + " edge " + std::to_string(edge + 1) +
                                           " lacks waveform sample " + std::to_string(sample));
            const auto& time = waves[point][edge].time;
            for (int sample = 1; sample < samples; ++sample)
                if (!(time[sample] > time[sample - 1]))
                    fail_at(source, 0, "point " + std::to_string(point) + " edge " + std::to_string(edge + 1) +
                                           ": waveform times do not increase at sample " + std::to_string(sample));
        }
    return waves;
}

CurrentVector current_vector(const DenseWave& wave, double slew, double load, double reference_time, bool rising,
                             double vdd, const Thresholds& thresholds, int samples, const std::string& where)
{
    size_t count = wave.time.size();
    if (count < 3 || wave.voltage.size() != count)
        fail(where + ": the dense waveform is incomplete");

    // current into the load by central differences
    std::vector<double> load_current(count);
    for (size_t k = 0; k < count; ++k) {
        size_t before = k == 0 ? 0 : k - 1, after = k + 1 == count ? k : k + 1;
        load_current[k] = load * (wave.voltage[after] - wave.voltage[before]) / (wave.time[after] - wave.time[before]);
    }
    if (samples < 2)
        fail(where + ": a current vector needs at least two samples");

    // swing away from the starting rail
    std::vector<double> swing(count);
    for (size_t k = 0; k < count; ++k)
        swing[k] = rising ? wave.voltage[k] : vdd - wave.voltage[k];
    size_t middle = 0;
    while (middle < count && swing[middle] < 0.5 * vdd)
        ++middle;
    if (middle == count)
        fail(where + ": the output never reaches half its swing in the sampled window");
    double rail = rail_fraction * vdd;
    size_t last_on_rail = middle;
    for (size_t k = middle; k-- > 0;)
        if (swing[k] <= rail) {
            last_on_rail = k;
            break;
        }
    if (last_on_rail == middle)
        fail(where + ": the output has left its rail before the sampled window begins");
    if (swing.back() < (1 - settled_fraction) * vdd - rail)
        fail(where + ": the output has not settled by the end of the sampled window");

    // Candidates: the rail crossing, then every dense sample after it, with the crossings of the
    // delay and slew thresholds put in as samples of their own, so that OpenSTA reads the
    // thresholds at samples rather than between them.
    std::vector<double> time, current, voltage;
    std::vector<bool> fixed;
    double begin_voltage = rising ? rail : vdd - rail;
    auto add = [&](size_t k, double fraction, bool must) {
        size_t after = fraction > 0 ? k + 1 : k;
        time.push_back(wave.time[k] + fraction * (wave.time[after] - wave.time[k]));
        voltage.push_back(wave.voltage[k] + fraction * (wave.voltage[after] - wave.voltage[k]));
        current.push_back(load_current[k] + fraction * (load_current[after] - load_current[k]));
        fixed.push_back(must);
    };
    std::vector<double> levels;
    for (double fraction : {thresholds.lower, thresholds.delay, thresholds.upper})
        levels.push_back((rising ? fraction : 1 - fraction) * vdd);
    std::sort(levels.begin(), levels.end());
    size_t next_level = 0;
    add(last_on_rail, (rail - swing[last_on_rail]) / (swing[last_on_rail + 1] - swing[last_on_rail]), true);
    voltage.back() = begin_voltage;
    for (size_t j = last_on_rail + 1; j < count; ++j) {
        bool on_level = false;
        while (next_level < levels.size() && swing[j] >= levels[next_level]) {
            double fraction = (levels[next_level] - swing[j - 1]) / (swing[j] - swing[j - 1]);
            // a crossing within a thousandth of a step of a sample takes that sample
            if (fraction <= 1e-3)
                fixed.back() = true;
            else if (fraction >= 1 - 1e-3)
                on_level = true;
            else
                add(j - 1, fraction, true);
            ++next_level;
        }
        add(j, 0, on_level || j + 1 == count);
    }
    // drop a candidate that nearly repeats the one before it, keeping whichever is fixed
    {
        double close = 1e-3 * (wave.time[1] - wave.time[0]);
        size_t kept = 0;
        for (size_t j = 1; j < time.size(); ++j) {
            if (time[j] - time[kept] < close) {
                if (fixed[j] && !fixed[kept]) {
                    time[kept] = time[j], voltage[kept] = voltage[j], current[kept] = current[j];
                    fixed[kept] = true;
                }
                continue;
            }
            ++kept;
            time[kept] = time[j], voltage[kept] = voltage[j], current[kept] = current[j], fixed[kept] = fixed[j];
        }
        time.resize(kept + 1), voltage.resize(kept + 1), current.resize(kept + 1), fixed.resize(kept + 1);
    }
    size_t candidates = time.size();
    if (static_cast<size_t>(samples) > candidates)
        fail(where + ": the dense window holds fewer samples than the vector needs");

    // the charge that the simulated voltage says the load holds at each candidate
    std::vector<double> charge(candidates, 0);
    double peak = 0;
    for (size_t j = 0; j < candidates; ++j) {
        peak = std::max(peak, std::fabs(current[j]));
        charge[j] = load * (voltage[j] - begin_voltage);
    }
    double total = std::fabs(charge.back());
    if (!(peak > 0) || !(total > 0))
        fail(where + ": the load current is zero over the sampled window");

    // Greedy picks: split the interval holding the candidate where the straight line between
    // picked samples strays furthest from the dense current, or from the dense voltage, which
    // OpenSTA interpolates linearly in time between samples.
    std::vector<bool> picked = fixed;
    int fixed_count = static_cast<int>(std::count(fixed.begin(), fixed.end(), true));
    if (fixed_count > samples)
        fail(where + ": the vector needs more samples than its rail, threshold and settled points");
    for (int count_picked = fixed_count; count_picked < samples; ++count_picked) {
        double worst = -1;
        size_t worst_at = 0;
        size_t left = 0;
        for (size_t right = 1; right < candidates; ++right) {
            if (!picked[right])
                continue;
            for (size_t j = left + 1; j < right; ++j) {
                double fraction = (time[j] - time[left]) / (time[right] - time[left]);
                double current_line = current[left] + fraction * (current[right] - current[left]);
                double charge_line = charge[left] + fraction * (charge[right] - charge[left]);
                double error = std::max(std::fabs(current_line - current[j]) / peak,
                                        voltage_weight * std::fabs(charge_line - charge[j]) / total);
                if (error > worst) {
                    worst = error;
                    worst_at = j;
                }
            }
            left = right;
        }
        picked[worst_at] = true;
    }

    CurrentVector vector;
    vector.slew = slew;
    vector.load = load;
    vector.reference_time = reference_time;
    for (size_t j = 0; j < candidates; ++j)
        if (picked[j]) {
            vector.times.push_back(time[j]);
            vector.currents.push_back(current[j]);
        }
    vector.voltage_change = wave.voltage.back() - begin_voltage;

    // the integrated voltage must move one way only, because OpenSTA looks times up by voltage
    for (size_t k = 1; k < vector.times.size(); ++k) {
        double step = 0.5 * (vector.currents[k] + vector.currents[k - 1]) * (vector.times[k] - vector.times[k - 1]);
        if (rising ? step < 0 : step > 0)
            fail(where + ": the load current reverses between samples " + std::to_string(k - 1) + " and " +
                 std::to_string(k) + ", so the rebuilt output is not monotonic");
    }
    return vector;
}

}  // namespace headtail
