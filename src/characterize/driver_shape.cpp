#include "characterize/driver_shape.hpp"

#include "characterize/cell.hpp"
#include "characterize/combinational.hpp"
#include "kit/error.hpp"
#include "spice/deck.hpp"
#include "spice/instance.hpp"
#include "spice/measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

namespace headtail {

namespace {

// The clock is high for 0.5 ns and D changes 1 ns after each edge, as in decks/path.sp.
constexpr double clock_high = 0.5e-9;
constexpr double data_delay = 1e-9;

// The sampling window opens this many 20% to 80% times before the lower slew crossing.
constexpr double lead_spans = 3;

const double fixed_voltages[] = {0,   0.02, 0.05, 0.1,  0.15, 0.2,  0.3,  0.4,  0.5,  0.6,
                                 0.7, 0.8,  0.85, 0.9,  0.93, 0.95, 0.97, 0.98, 1};

bool close_to(double a, double b)
{
    return std::fabs(a - b) < 1e-9;
}

// Slew thresholds as shares of the swing, which a falling edge must mirror
std::pair<double, double> share_thresholds(const LibertyHeader& header)
{
    double lower = header.slew_lower_rise(), upper = header.slew_upper_rise();
    if (!close_to(header.slew_lower_fall(), lower) || !close_to(header.slew_upper_fall(), upper))
        fail("the library's rise and fall slew thresholds differ, and one edge shape serves both");
    if (!(lower > 0) || !(upper > lower) || !(upper < 1))
        fail("the library's slew thresholds are not 0 < lower < upper < 1");
    return {lower, upper};
}

// Time at which a piecewise-linear curve first reaches level at or after sample from
double first_reach(const std::vector<double>& time, const std::vector<double>& share, size_t from, double level,
                   const std::string& where)
{
    for (size_t k = std::max<size_t>(from, 1); k < share.size(); ++k)
        if (share[k] >= level && share[k - 1] < level)
            return time[k - 1] + (time[k] - time[k - 1]) * (level - share[k - 1]) / (share[k] - share[k - 1]);
    char text[96];
    std::snprintf(text, sizeof text, "%.4g", level);
    fail(where + ": the sampled edge never reaches " + text + " of the swing");
}

void check_shape(const EdgeShape& shape, const std::string& what)
{
    size_t count = shape.voltages.size();
    if (count < 2 || shape.times.size() != count)
        fail(what + ": a shape needs at least two points, each with a voltage and a time");
    if (shape.voltages.front() != 0 || shape.voltages.back() != 1 || shape.times.front() != 0)
        fail(what + ": a shape runs from share 0 at time 0 to share 1");
    for (size_t k = 1; k < count; ++k)
        if (!(shape.voltages[k] > shape.voltages[k - 1]) || !(shape.times[k] > shape.times[k - 1]))
            fail(what + ": the voltages and times of a shape must both increase");
}

}  // namespace

bool EdgeShape::ramp() const
{
    return voltages.size() == 2;
}

EdgeShape ramp_shape(const LibertyHeader& header)
{
    auto [lower, upper] = share_thresholds(header);
    return {{0, 1}, {0, 1 / (upper - lower)}, "a straight ramp"};
}

std::vector<double> shape_voltages(const LibertyHeader& header)
{
    auto [lower, upper] = share_thresholds(header);
    std::vector<double> voltages(std::begin(fixed_voltages), std::end(fixed_voltages));
    for (double threshold : {lower, upper, header.delay_threshold_rise(), header.delay_threshold_fall()})
        if (std::none_of(voltages.begin(), voltages.end(), [&](double v) { return close_to(v, threshold); }))
            voltages.push_back(threshold);
    std::sort(voltages.begin(), voltages.end());
    return voltages;
}

EdgeShape edge_shape(const DenseWave& wave, bool rising, double vdd, const LibertyHeader& header,
                     const std::string& where)
{
    size_t count = wave.time.size();
    if (count < 3 || wave.voltage.size() != count)
        fail(where + ": the sampled edge is incomplete");
    auto [lower, upper] = share_thresholds(header);

    std::vector<double> share(count);
    for (size_t k = 0; k < count; ++k)
        share[k] = rising ? wave.voltage[k] / vdd : 1 - wave.voltage[k] / vdd;

    // 0% point: the last time on the starting rail before the lower threshold
    double t_lower = first_reach(wave.time, share, 0, lower, where);
    size_t last = count;
    for (size_t k = 0; k < count && wave.time[k] < t_lower; ++k)
        if (share[k] <= rail_fraction)
            last = k;
    if (last == count)
        fail(where + ": the sampled edge is already off its starting rail where the window opens");
    double t0 = wave.time[last] + (wave.time[last + 1] - wave.time[last]) * (rail_fraction - share[last]) /
                                      (share[last + 1] - share[last]);

    // each share at its first crossing after the 0% point
    double t_upper = first_reach(wave.time, share, last + 1, upper, where);
    double span = t_upper - first_reach(wave.time, share, last + 1, lower, where);
    if (!(span > 0))
        fail(where + ": the sampled edge has no positive 20% to 80% time");
    EdgeShape shape;
    for (double voltage : shape_voltages(header)) {
        double level = voltage == 1 ? 1 - end_fraction : voltage;
        double t = voltage == 0 ? t0 : first_reach(wave.time, share, last + 1, level, where);
        shape.voltages.push_back(voltage);
        shape.times.push_back((t - t0) / span);
    }
    check_shape(shape, where);
    return shape;
}

EdgeShape mean_shape(const EdgeShape& a, const EdgeShape& b)
{
    check_shape(a, "mean shape");
    check_shape(b, "mean shape");
    if (a.voltages != b.voltages)
        fail("mean shape: the two shapes have different voltage points");
    EdgeShape mean = a;
    for (size_t k = 0; k < a.times.size(); ++k)
        mean.times[k] = 0.5 * (a.times[k] + b.times[k]);
    return mean;
}

double shape_length(const EdgeShape& shape, const LibertyHeader& header)
{
    check_shape(shape, "edge shape");
    return shape.times.back() / header.slew_derate();
}

Table2D stretched_shape(const EdgeShape& shape, const std::vector<double>& slews, const LibertyHeader& header)
{
    check_shape(shape, "edge shape");
    if (slews.empty() || std::any_of(slews.begin(), slews.end(), [](double s) { return !(s > 0); }))
        fail("a stretched shape needs positive slews");
    // The library's slew is the threshold time times slew_derate_from_library.
    double derate = header.slew_derate();
    if (!(derate > 0))
        fail("slew_derate_from_library is not positive");
    Table2D table(slews, shape.voltages);
    for (size_t i = 0; i < slews.size(); ++i)
        for (size_t j = 0; j < shape.voltages.size(); ++j)
            table.values(i, j) = shape.times[j] * slews[i] / derate;
    return table;
}

double time_at_share(const Table2D& stretched, size_t row, double share)
{
    const auto& voltages = stretched.index_2;
    if (row >= stretched.index_1.size() || voltages.size() < 2 ||
        stretched.values.cols() != static_cast<long>(voltages.size()))
        fail("a stretched shape has no such row");
    size_t j = interval_of(voltages, share, "normalised voltage");
    double fraction = (share - voltages[j]) / (voltages[j + 1] - voltages[j]);
    return stretched.values(row, j) + fraction * (stretched.values(row, j + 1) - stretched.values(row, j));
}

std::string shape_points(const EdgeShape& shape, const LibertyHeader& header, const std::string& start, bool rising)
{
    check_shape(shape, "edge shape");
    double stretch = 1 / header.slew_derate();
    std::string points;
    for (size_t k = 0; k < shape.voltages.size(); ++k) {
        double level = rising ? shape.voltages[k] : 1 - shape.voltages[k];
        points += std::string(k == 0 ? "{" : k % 4 == 0 ? "\n+ {" : " {") + start + "+" + spice_number(shape.times[k] * stretch) + "*slew} {" +
                  spice_number(level) + "*vdd}";
    }
    return points;
}

std::vector<std::string> driver_shape_keys()
{
    return {"ta1", "state1", "q1", "lo1", "hi1", "end1", "ta2", "state2", "q2", "lo2", "hi2", "end2"};
}

std::string driver_shape_deck(const CharacterizeSetup& setup, const CellDescription& launch,
                              const CellDescription& receiver, const std::string& receiver_pin, double clock_slew,
                              double load, int samples)
{
    if (samples < 3)
        fail("a driver shape deck needs at least three samples of each edge");
    if (!(clock_slew > 0) || !(load > 0))
        fail("a driver shape deck needs a positive clock slew and load");
    double clock_ramp = clock_slew / 0.6;
    double data_ramp = setup.grid.capacitance_slew / 0.6;
    if (1.5 * clock_ramp + clock_high + data_ramp / 2 > data_delay)
        fail("clock slew " + spice_number(clock_slew) + " s is too slow for the driver shape deck, whose clock "
             "must be low again before D changes");

    // flop pins
    FlopPins pins = flop_pins(launch);
    std::map<std::string, std::string> launch_nodes{{pins.clock, "clk"}, {pins.data, "d"}, {pins.output, "q"}};
    if (!pins.inverted_output.empty())
        launch_nodes[pins.inverted_output] = "qn";
    for (const std::string& pin : pins.tie_high)
        launch_nodes[pin] = "vdd";
    for (const std::string& pin : pins.tie_low)
        launch_nodes[pin] = "vss";

    // receiver pins: the driven input and one output
    std::map<std::string, std::string> receiver_nodes;
    int outputs = 0;
    for (const CellPin& pin : receiver.pins) {
        if (pin.name == receiver_pin && pin.direction == "input")
            receiver_nodes[pin.name] = "q";
        else if (pin.direction == "output" && outputs++ == 0)
            receiver_nodes[pin.name] = "out";
        else
            fail("the driver shape receiver " + receiver.name + " must have the input " + receiver_pin +
                 ", one output and no other pin, and it also has " + pin.name);
    }
    if (receiver_nodes.size() != 2)
        fail("the driver shape receiver " + receiver.name + " needs the input " + receiver_pin + " and an output");

    const LibertyHeader& header = setup.header;
    double vdd = setup.vdd;
    auto [lower, upper] = share_thresholds(header);
    if (!close_to(header.output_threshold_rise(), header.output_threshold_fall()))
        fail("the library's rise and fall output thresholds differ");
    auto values = deck_values(setup, launch.name);
    values.insert({
        {"launch", launch.name},
        {"output", pins.output},
        {"receiver", receiver.name},
        {"receiver_pin", receiver_pin},
        {"clock_ramp", spice_number(clock_ramp)},
        {"data_ramp", spice_number(data_ramp)},
        {"high", spice_number(clock_high)},
        {"load", spice_number(load)},
        {"t1", spice_number(setup.grid.edge_start)},
        {"settle", spice_number(setup.grid.settle)},
        {"launch_instance", cell_instance(setup.kit, "xlaunch", launch.name, launch_nodes, "the driver shape deck")},
        {"receiver_instance",
         cell_instance(setup.kit, "xreceiver", receiver.name, receiver_nodes, "the driver shape deck")},
        {"print_step", spice_number(std::min(setup.grid.fine_step, 1e-12))},
        {"max_step", spice_number(setup.grid.fine_step)},
        {"vq_delay", spice_number(header.output_threshold_rise() * vdd)},
        {"vq_lower_1", spice_number(lower * vdd)},
        {"vq_upper_1", spice_number(upper * vdd)},
        {"vq_lower_2", spice_number((1 - lower) * vdd)},
        {"vq_upper_2", spice_number((1 - upper) * vdd)},
        {"vq_settled_1", spice_number((1 - settled_fraction) * vdd)},
        {"vq_settled_2", spice_number(settled_fraction * vdd)},
        {"lead_spans", spice_number(lead_spans)},
        {"wave_samples", std::to_string(samples)},
    });
    return render_template_file(setup.decks + "/driver_shape.sp", values);
}

std::array<EdgeShape, 2> read_driver_shapes(const std::string& lines, const LibertyHeader& header, double vdd,
                                            int samples, const std::string& source)
{
    TaggedPoint point = parse_tagged(lines, "HT", 1, driver_shape_keys(), source).at(0);
    auto waves = read_dense_waves(lines, 1, samples, source).at(0);

    std::array<EdgeShape, 2> shapes;
    for (int e = 0; e < 2; ++e) {
        bool rising = e == 0;
        std::string edge = std::to_string(e + 1);
        std::string where = source + (rising ? ", rising Q" : ", falling Q");

        // the flop starts from the old value and Q settles on the new one
        double old = rising ? 0 : vdd;
        if (std::fabs(point.at("state" + edge) - old) > 0.1 * vdd)
            fail(where + ": Q is not at the old value before the launch edge");
        double from = point.at("ta" + edge);
        for (const char* key : {"q", "lo", "hi", "end"})
            if (!(point.at(key + edge) > from))
                fail(where + ": crossing " + key + edge + " lies before the launch edge");
        const DenseWave& wave = waves[e];
        if (!(wave.time.front() >= from) || std::fabs(wave.time.back() - point.at("end" + edge)) > 1e-13)
            fail(where + ": the sampled window does not run from the launch edge to where Q has settled");
        shapes[e] = edge_shape(wave, rising, vdd, header, where);
    }
    return shapes;
}

EdgeShape measure_input_edge(const CharacterizeSetup& setup, const InputEdgePlan& plan, SpiceRunner& runner,
                             std::ostream& log)
{
    if (plan.empty()) {
        log << "input edge at " << setup.corner.name << ": a straight ramp\n";
        return ramp_shape(setup.header);
    }
    CellDescription launch = read_cell("cells/" + plan.launch + ".toml");
    CellDescription receiver = read_cell("cells/" + plan.receiver + ".toml");
    SpiceJob job;
    job.name = plan.launch + "/" + flop_pins(launch).output + "-" + plan.receiver + "/" + plan.pin + "/shape";
    job.deck = driver_shape_deck(setup, launch, receiver, plan.pin, plan.clock_slew, plan.load, shape_samples);
    job.points = 1;
    job.transients = 1;
    job.keys = driver_shape_keys();
    job.record_tag = "HW";
    const LibertyHeader& header = setup.header;
    double vdd = setup.vdd;
    job.check = [&header, vdd](const std::string& lines, const std::string& source) {
        read_driver_shapes(lines, header, vdd, shape_samples, source);
    };
    SpiceResult result = runner.run({job}).at(0);
    if (!result.ok)
        fail("input edge at " + setup.corner.name + ": " + result.error);
    auto shapes = read_driver_shapes(result.lines, header, vdd, shape_samples, job.name);
    EdgeShape mean = mean_shape(shapes[0], shapes[1]);
    mean.source = "the mean shape of " + plan.launch + " " + flop_pins(launch).output + " into " + plan.pin + " of " +
                  plan.receiver;

    auto row = [&](const char* name, const std::vector<double>& values) {
        log << "  " << name;
        char text[16];
        for (double value : values) {
            std::snprintf(text, sizeof text, " %.4f", value);
            log << text;
        }
        log << "\n";
    };
    log << "input edge at " << setup.corner.name << ": " << mean.source << ", times over the 20% to 80% time\n";
    row("share  ", mean.voltages);
    row("rising ", shapes[0].times);
    row("falling", shapes[1].times);
    row("mean   ", mean.times);
    return mean;
}

}  // namespace headtail
