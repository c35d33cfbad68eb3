// Waveforms written by wrdata, their integrals, and small helpers of the second-method tests.
#pragma once

#include "kit/error.hpp"
#include "spice/runner.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace headtail {

// wrdata with wr_singlescale: time, then one column for each vector
struct Waveform {
    std::vector<double> time;
    std::vector<std::vector<double>> columns;
};

inline Waveform read_waveform(const std::string& path, size_t count)
{
    std::ifstream in(path);
    if (!in)
        fail("no waveform file " + path);
    Waveform wave;
    wave.columns.resize(count);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        double t;
        std::vector<double> row(count);
        if (!(words >> t))
            continue;
        for (double& value : row)
            if (!(words >> value))
                fail("waveform file " + path + " has a short line: " + line);
        wave.time.push_back(t);
        for (size_t c = 0; c < count; ++c)
            wave.columns[c].push_back(row[c]);
    }
    if (wave.time.size() < 100)
        fail("waveform file " + path + " holds " + std::to_string(wave.time.size()) + " samples");
    return wave;
}

inline double value_at(const std::vector<double>& time, const std::vector<double>& values, double t)
{
    size_t i = 1;
    while (i + 1 < time.size() && time[i] < t)
        ++i;
    double share = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return values[i - 1] + share * (values[i] - values[i - 1]);
}

// trapezoid rule, with the window's ends interpolated
inline double integral(const std::vector<double>& time, const std::vector<double>& values, double from, double to)
{
    double sum = 0;
    double t = from, y = value_at(time, values, from);
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from)
            continue;
        double next = std::min(time[i], to);
        double y_next = value_at(time, values, next);
        sum += 0.5 * (y + y_next) * (next - t);
        t = next, y = y_next;
        if (time[i] >= to)
            break;
    }
    return sum;
}

inline double relative(double value, double reference) { return (value - reference) / reference; }

inline SpiceJob job_of(const std::string& name, const std::string& deck, int points, const std::vector<std::string>& keys)
{
    SpiceJob job;
    job.name = name;
    job.deck = deck;
    job.points = points;
    job.keys = keys;
    return job;
}

inline void require_ok(const std::vector<SpiceResult>& results)
{
    for (const SpiceResult& result : results)
        if (!result.ok)
            fail(result.error);
}

// Internal energy of each window by hand from a wrdata file of i(vvdd) and v(out): the supply
// charge less the static current, and less the load's C V^2 where the output rises. The static
// current is the mean over the 0.5 ns before a time, because the trapezoidal rule leaves i(vvdd)
// ringing from step to step after each edge.
struct HandEnergy {
    double rise = 0, fall = 0;
    size_t samples = 0;
};

inline HandEnergy energy_by_hand(const Waveform& wave, const std::vector<std::pair<double, double>>& windows,
                                 double vdd, double load)
{
    const std::vector<double>& supply = wave.columns.at(0);
    const std::vector<double>& output = wave.columns.at(1);
    auto settled = [&](double t) {
        double from = std::max(0.0, t - 0.5e-9);
        return integral(wave.time, supply, from, t) / (t - from);
    };
    HandEnergy result;
    result.samples = wave.time.size();
    int rising = 0;
    for (const auto& [from, to] : windows) {
        double charge = -integral(wave.time, supply, from, to);
        double leak = -0.5 * (settled(from) + settled(to)) * (to - from);
        bool rises = value_at(wave.time, output, to) > value_at(wave.time, output, from);
        double energy = vdd * (charge - leak - (rises ? load * vdd : 0));
        (rises ? result.rise : result.fall) = energy;
        rising += rises;
    }
    if (windows.size() != 2 || rising != 1)
        fail("the hand energy needs one rising and one falling window");
    return result;
}

}  // namespace headtail
