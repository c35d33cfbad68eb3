#include "path/deck.hpp"

#include "kit/error.hpp"
#include "spice/deck.hpp"
#include "spice/instance.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

namespace headtail {

namespace {

// The clock is high for 0.5 ns, so it is low again before D changes 1 ns after each edge.
constexpr double clock_high = 0.5e-9;
constexpr double data_delay = 1e-9;

bool same_pins(const FlopPins& a, const FlopPins& b)
{
    return a.clock == b.clock && a.data == b.data && a.output == b.output && a.inverted_output == b.inverted_output &&
           a.tie_high == b.tie_high && a.tie_low == b.tie_low;
}

// What a deck's paths must share, or an empty string when a and b may share a deck.
std::string difference(const Path& a, const Path& b)
{
    if (a.launch != b.launch || !same_pins(a.launch_pins, b.launch_pins))
        return "launch flop";
    if (a.driver != b.driver || a.driver_input != b.driver_input || a.driver_output != b.driver_output)
        return "driver";
    if (a.capture != b.capture || !same_pins(a.capture_pins, b.capture_pins))
        return "capture flop";
    if (a.twin != b.twin)
        return "wire (one is a twin)";
    if (a.wire.family != b.wire.family)
        return "wire family";
    return "";
}


// Nodes of a flop's pins, with its tied pins on the supplies
std::map<std::string, std::string> flop_nodes(const FlopPins& pins, const std::string& data,
                                              const std::string& output, const std::string& inverted_output)
{
    std::map<std::string, std::string> nodes{{pins.clock, "clk"}, {pins.data, data}, {pins.output, output}};
    if (!pins.inverted_output.empty())
        nodes[pins.inverted_output] = inverted_output;
    for (const std::string& pin : pins.tie_high)
        nodes[pin] = "vdd";
    for (const std::string& pin : pins.tie_low)
        nodes[pin] = "vss";
    return nodes;
}

std::string volts_text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.3f V", value);
    return buffer;
}

}  // namespace

std::vector<std::string> path_deck_keys()
{
    return {"slew",   "segments", "rseg",    "cseg",    "ta1",     "tb1",    "state1",  "clk1",   "q1",
            "qlo1",   "qhi1",     "drv1",    "drvlo1",  "drvhi1",  "pin1",   "pinlo1",  "pinhi1", "qdir1",
            "drvdir1", "pindir1", "pinend1", "ta2",     "tb2",     "state2", "clk2",    "q2",     "qlo2",
            "qhi2",   "drv2",     "drvlo2",  "drvhi2",  "pin2",    "pinlo2", "pinhi2",  "qdir2",  "drvdir2",
            "pindir2", "pinend2"};
}

std::map<std::string, std::string> path_circuit_values(const CharacterizeSetup& setup, const std::vector<Path>& paths,
                                                       double clock_slew, int segments, const std::string& capture_clock)
{
    if (paths.empty())
        fail("a path deck needs at least one path");
    if (segments < 1)
        fail("a path deck needs at least one wire segment");
    if (!(clock_slew > 0))
        fail("a path deck needs a positive clock slew");
    const Path& first = paths.front();
    for (const Path& path : paths) {
        std::string differs = difference(first, path);
        if (!differs.empty())
            fail("paths " + first.name() + " and " + path.name() + " differ in their " + differs +
                 "; one path deck holds one launch flop, driver, wire family and capture flop, and twins "
                 "have decks of their own");
    }

    double clock_ramp = clock_slew / 0.6;
    double data_ramp = setup.grid.capacitance_slew / 0.6;
    if (1.5 * clock_ramp + clock_high + data_ramp / 2 > data_delay)
        fail("clock slew " + spice_number(clock_slew) + " s is too slow for a path deck, whose clock must be "
             "low again before D changes");

    // wire nodes from the driver output to the capture pin
    std::string ladder;
    if (first.twin) {
        ladder = "vtwin drive pin 0";
    } else {
        for (int n = 1; n <= segments; ++n) {
            std::string near = n == 1 ? "drive" : "w" + std::to_string(n - 1);
            std::string far = n == segments ? "pin" : "w" + std::to_string(n);
            ladder += (n == 1 ? "" : "\n") + ("xseg" + std::to_string(n)) + " " + near + " " + far + " wire_segment";
        }
    }

    std::vector<double> resistances, capacitances;
    for (const Path& path : paths) {
        resistances.push_back(first.twin ? 0 : path.wire.resistance / segments);
        capacitances.push_back(first.twin ? 0 : path.wire.capacitance / segments);
    }

    // the launch flop's Q pin to the driver input
    std::string join = "vjoin lq q 0";

    std::map<std::string, std::string> launch_nodes = flop_nodes(first.launch_pins, "d", "lq", "lqn");
    std::map<std::string, std::string> capture_nodes = flop_nodes(first.capture_pins, "pin", "cq", "cqn");
    capture_nodes[first.capture_pins.clock] = capture_clock;

    auto values = deck_values(setup, first.launch);
    values.insert({
        {"launch", first.launch},
        {"driver", first.driver},
        {"capture", first.capture},
        {"capture_pin", first.capture_pins.data},
        {"wire", first.twin ? std::string("with no wire (twin)")
                            : "through " + std::to_string(segments) + " pi segments of " + first.wire.family},
        {"segments", first.twin ? std::string("0") : std::to_string(segments)},
        {"first_rseg", spice_number(resistances.front())},
        {"first_cseg", spice_number(capacitances.front())},
        {"clock_slew", spice_number(clock_slew)},
        {"clock_ramp", spice_number(clock_ramp)},
        {"data_ramp", spice_number(data_ramp)},
        {"high", spice_number(clock_high)},
        {"t1", spice_number(setup.grid.edge_start)},
        {"settle", spice_number(setup.grid.settle)},
        {"launch_instance", cell_instance(setup.kit, "xlaunch", first.launch, launch_nodes, "a path deck")},
        {"launch_join", join},
        {"driver_instance",
         cell_instance(setup.kit, "xdriver", first.driver, {{first.driver_input, "q"}, {first.driver_output, "drive"}},
                       "a path deck")},
        {"ladder", ladder},
        {"capture_instance", cell_instance(setup.kit, "xcapture", first.capture, capture_nodes, "a path deck")},
        {"rsegs", spice_list(resistances)},
        {"csegs", spice_list(capacitances)},
        {"points", std::to_string(paths.size())},
        {"max_step", spice_number(std::min(std::min(clock_ramp, data_ramp) / 10, setup.grid.step_limit))},
        {"print_step", spice_number(std::min(setup.grid.step_limit, 1e-12))},
    });

    // the piece ends with the capture flop's line, and each deck places its own blank line after it
    std::string piece = setup.decks + "/path_circuit.inc";
    std::string circuit = fill_template(read_text(piece), values, piece);
    while (!circuit.empty() && circuit.back() == '\n')
        circuit.pop_back();
    values["circuit"] = circuit;
    return values;
}

std::string path_deck(const CharacterizeSetup& setup, const std::vector<Path>& paths, double clock_slew,
                      int segments)
{
    const LibertyHeader& header = setup.header;
    double vdd = setup.vdd;
    auto values = path_circuit_values(setup, paths, clock_slew, segments, "clk");
    values.insert({
        {"vclk_delay", spice_number(header.delay_threshold_rise() * vdd)},
        // Q, the driver output and the capture pin follow the launch: edge 1 rises, edge 2 falls
        {"vq_delay_1", spice_number(header.output_threshold_rise() * vdd)},
        {"vq_lower_1", spice_number(header.slew_lower_rise() * vdd)},
        {"vq_upper_1", spice_number(header.slew_upper_rise() * vdd)},
        {"vq_delay_2", spice_number(header.output_threshold_fall() * vdd)},
        {"vq_lower_2", spice_number(header.slew_lower_fall() * vdd)},
        {"vq_upper_2", spice_number(header.slew_upper_fall() * vdd)},
        {"vdrive_delay_1", spice_number(header.output_threshold_rise() * vdd)},
        {"vdrive_lower_1", spice_number(header.slew_lower_rise() * vdd)},
        {"vdrive_upper_1", spice_number(header.slew_upper_rise() * vdd)},
        {"vdrive_delay_2", spice_number(header.output_threshold_fall() * vdd)},
        {"vdrive_lower_2", spice_number(header.slew_lower_fall() * vdd)},
        {"vdrive_upper_2", spice_number(header.slew_upper_fall() * vdd)},
        {"vpin_delay_1", spice_number(header.delay_threshold_rise() * vdd)},
        {"vpin_lower_1", spice_number(header.slew_lower_rise() * vdd)},
        {"vpin_upper_1", spice_number(header.slew_upper_rise() * vdd)},
        {"vpin_delay_2", spice_number(header.delay_threshold_fall() * vdd)},
        {"vpin_lower_2", spice_number(header.slew_lower_fall() * vdd)},
        {"vpin_upper_2", spice_number(header.slew_upper_fall() * vdd)},
    });
    double ramps = std::min(clock_slew, setup.grid.capacitance_slew) / 0.6;
    values["max_step"] = spice_number(std::min(ramps / 10, setup.grid.path_step_limit));
    values["print_step"] = spice_number(std::min(setup.grid.path_step_limit, 1e-12));
    return render_template_file(setup.decks + "/path.sp", values);
}

PathTiming path_timing(const TaggedPoint& point, const LibertyHeader& header, double vdd, const Path& path,
                       const std::string& where)
{
    std::string prefix = where + ": path " + path.name();

    // the line belongs to this path
    if (!(point.at("slew") > 0))
        fail(prefix + ": the simulated clock slew is not positive");
    double segments = point.at("segments");
    double rseg = point.at("rseg");
    double cseg = point.at("cseg");
    if (path.twin) {
        if (segments != 0 || rseg != 0 || cseg != 0)
            fail(prefix + ": the simulated line has a wire, and a twin has none");
    } else {
        double resistance = rseg * segments;
        double capacitance = cseg * segments;
        if (!(segments >= 1) || std::fabs(resistance - path.wire.resistance) > 1e-4 * path.wire.resistance ||
            std::fabs(capacitance - path.wire.capacitance) > 1e-4 * path.wire.capacitance)
            fail(prefix + ": the simulated wire does not match the path's wire");
    }

    std::string driver_node = "driver output " + path.driver_instance() + "/" + path.driver_output;
    std::string capture_node = "capture pin " + path.capture_instance() + "/" + path.capture_pins.data;
    double derate = header.slew_derate();

    auto edge = [&](const std::string& e, bool rising) {
        std::string edge_name = prefix + ", " + (rising ? "rising" : "falling") + " launch: the ";

        // the launch flop starts from the old value
        double old = rising ? 0 : vdd;
        double state = point.at("state" + e);
        if (std::fabs(state - old) > 0.1 * vdd)
            fail(edge_name + "launch flop's " + path.launch_pins.output + " pin is at " + volts_text(state) +
                 " before the launch edge, not at the old value " + volts_text(old));

        auto direction = [&](const std::string& key, const std::string& node) {
            double value = point.at(key + e);
            if (value != 1 && value != -1)
                fail(edge_name + node + " has no crossing direction");
            return static_cast<int>(value);
        };

        // the next launch starts from a settled pin, on either rail
        double end = point.at("pinend" + e);
        if (std::min(std::fabs(end), std::fabs(end - vdd)) > 0.01 * vdd)
            fail(edge_name + capture_node + " has not settled within 1% of a rail at the end of the launch");

        // every crossing of this launch, none of the next
        double from = point.at("ta" + e);
        double to = point.at("tb" + e);
        for (const char* key : {"clk", "q", "qlo", "qhi", "drv", "drvlo", "drvhi", "pin", "pinlo", "pinhi"}) {
            double t = point.at(key + e);
            if (t < from || t > to)
                fail(edge_name + "crossing " + key + e + " lies outside the launch, which runs from " +
                     spice_number(from) + " s to " + spice_number(to) + " s");
        }

        PathFigures figures;
        double clock = point.at("clk" + e);
        double q = point.at("q" + e);
        double drive = point.at("drv" + e);
        double pin = point.at("pin" + e);
        figures.arrival = pin - clock;
        figures.launch_delay = q - clock;
        figures.driver_stage = pin - q;
        figures.q_slew = std::fabs(point.at("qhi" + e) - point.at("qlo" + e)) * derate;
        figures.d_slew = std::fabs(point.at("pinhi" + e) - point.at("pinlo" + e)) * derate;
        figures.driver_delay = drive - q;
        figures.driver_slew = std::fabs(point.at("drvhi" + e) - point.at("drvlo" + e)) * derate;
        figures.net_delay = pin - drive;
        figures.q_direction = direction("qdir", "driver input " + path.driver_instance() + "/" + path.driver_input);
        figures.driver_direction = direction("drvdir", driver_node);
        figures.d_direction = direction("pindir", capture_node);
        if (!(figures.q_slew > 0) || !(figures.d_slew > 0) || !(figures.driver_slew > 0))
            fail(edge_name + "slew at Q, the driver output or the capture pin is not positive");
        return figures;
    };

    PathTiming timing;
    timing.path = path.name();
    timing.rise = edge("1", true);
    timing.fall = edge("2", false);
    return timing;
}

std::vector<std::vector<Path>> path_deck_groups(const std::vector<Path>& paths)
{
    std::vector<std::vector<Path>> groups;
    for (const Path& path : paths) {
        auto group = groups.begin();
        while (group != groups.end() && !difference(group->front(), path).empty())
            ++group;
        if (group == groups.end())
            groups.push_back({path});
        else
            group->push_back(path);
    }
    return groups;
}

PointDecks path_deck_jobs(const CharacterizeSetup& setup, const std::vector<Path>& paths, double clock_slew,
                            int segments, const std::string& suffix)
{
    PointDecks result;
    for (const std::vector<Path>& group : path_deck_groups(paths)) {
        const Path& first = group.front();
        SpiceJob job;
        job.name = first.launch + "/" + first.driver + "/" +
                   (first.twin ? std::string("twin") : first.wire.family + "/" + std::to_string(segments) + "_segments") +
                   "/" + first.capture + suffix;
        job.deck = path_deck(setup, group, clock_slew, segments);
        job.points = static_cast<int>(group.size());
        job.transients = job.points;
        job.keys = path_deck_keys();
        result.jobs.push_back(job);
        std::vector<std::string> names;
        for (const Path& path : group)
            names.push_back(path.name() + suffix);
        result.items.push_back(names);
    }
    return result;
}

}  // namespace headtail
