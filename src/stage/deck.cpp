#include "stage/deck.hpp"

#include "kit/error.hpp"
#include "spice/deck.hpp"
#include "spice/instance.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

namespace headtail {

namespace {

// What a deck's stages must share, or an empty string when a and b may share a deck.
std::string difference(const Stage& a, const Stage& b)
{
    if (a.driver != b.driver || a.driver_input != b.driver_input || a.driver_output != b.driver_output)
        return "driver";
    if (a.receiver != b.receiver || a.receiver_pin != b.receiver_pin || a.receiver_output != b.receiver_output ||
        a.receiver_ties != b.receiver_ties)
        return "receiver";
    if (a.wire.family != b.wire.family)
        return "wire family";
    if (a.input_slew != b.input_slew)
        return "input slew";
    return "";
}


std::map<std::string, std::string> receiver_nodes(const Stage& stage)
{
    std::map<std::string, std::string> nodes = stage.receiver_ties;
    for (const auto& [pin, node] : std::map<std::string, std::string>{{stage.receiver_pin, "pin"},
                                                                     {stage.receiver_output, "rout"}})
        if (!nodes.emplace(pin, node).second)
            fail("stage " + stage.name + " ties receiver pin " + pin + ", which the stage already uses");
    return nodes;
}

std::string picoseconds_text(double seconds)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.4gps", seconds * 1e12);
    return buffer;
}

}  // namespace

std::vector<std::string> wire_stage_keys()
{
    return {"slew",   "rseg",    "cseg",   "t1",      "t2",      "tstop",   "in1",    "drv1",  "drvlo1",
            "drvhi1", "pin1",    "pinlo1", "pinhi1",  "drvdir1", "pindir1", "pinend1", "in2",   "drv2",
            "drvlo2", "drvhi2",  "pin2",   "pinlo2",  "pinhi2",  "drvdir2", "pindir2", "pinend2"};
}

std::string wire_stage_deck(const CharacterizeSetup& setup, const std::vector<Stage>& stages, int segments)
{
    if (stages.empty())
        fail("a wire stage deck needs at least one stage");
    if (segments < 1)
        fail("a wire stage deck needs at least one wire segment");
    const Stage& first = stages.front();
    for (const Stage& stage : stages) {
        std::string differs = difference(first, stage);
        if (!differs.empty())
            fail("stage " + stage.name + " has another " + differs + " than stage " + first.name +
                 "; one wire stage deck holds one driver, receiver, wire family and input slew");
    }

    const LibertyHeader& header = setup.header;
    double vdd = setup.vdd;

    // wire nodes from the driver output to the receiver pin
    std::string ladder;
    for (int n = 1; n <= segments; ++n) {
        std::string near = n == 1 ? "drive" : "w" + std::to_string(n - 1);
        std::string far = n == segments ? "pin" : "w" + std::to_string(n);
        ladder += (n == 1 ? "" : "\n") + ("xseg" + std::to_string(n)) + " " + near + " " + far + " wire_segment";
    }

    std::vector<double> slews, resistances, capacitances;
    for (const Stage& stage : stages) {
        slews.push_back(stage.input_slew);
        resistances.push_back(stage.wire.resistance / segments);
        capacitances.push_back(stage.wire.capacitance / segments);
    }

    auto values = deck_values(setup, first.driver);
    values.insert({
        {"driver", first.driver},
        {"receiver", first.receiver},
        {"receiver_pin", first.receiver_pin},
        {"family", first.wire.family},
        {"segments", std::to_string(segments)},
        {"first_slew", spice_number(slews.front())},
        {"first_rseg", spice_number(resistances.front())},
        {"first_cseg", spice_number(capacitances.front())},
        {"t1", spice_number(setup.grid.edge_start)},
        {"settle", spice_number(setup.grid.settle)},
        {"edge_name", setup.input_edge.source},
        {"edge_length", spice_number(shape_length(setup.input_edge, header))},
        {"edge_rise", shape_points(setup.input_edge, header, "t1", true)},
        {"edge_fall", shape_points(setup.input_edge, header, "t2", false)},
        {"driver_instance",
         cell_instance(setup.kit, "xdriver", first.driver, {{first.driver_input, "in"}, {first.driver_output, "drive"}},
                       "a wire stage deck")},
        {"ladder", ladder},
        {"receiver_instance", cell_instance(setup.kit, "xreceiver", first.receiver, receiver_nodes(first), "a wire stage deck")},
        {"receiver_load", spice_number(setup.grid.load_first)},
        {"slews", spice_list(slews)},
        {"rsegs", spice_list(resistances)},
        {"csegs", spice_list(capacitances)},
        {"points", std::to_string(stages.size())},
        {"step_limit", spice_number(setup.grid.step_limit)},
        {"print_step", spice_number(std::min(setup.grid.step_limit, 1e-12))},
        {"vin_delay_rise", spice_number(header.delay_threshold_rise() * vdd)},
        {"vin_delay_fall", spice_number(header.delay_threshold_fall() * vdd)},
        // a buffer's output and its wire follow the input: edge 1 rises, edge 2 falls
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
    return render_template_file(setup.decks + "/wire_stage.sp", values);
}

StageTiming stage_timing(const TaggedPoint& point, const LibertyHeader& header, double vdd, const Stage& stage,
                         const std::string& where)
{
    std::string prefix = where + ": stage " + stage.name;

    // the line belongs to this stage
    double slew = point.at("slew");
    double ratio = point.at("rseg") / point.at("cseg");
    if (std::fabs(slew - stage.input_slew) > 1e-4 * stage.input_slew ||
        std::fabs(ratio - stage.wire.resistance / stage.wire.capacitance) > 1e-4 * ratio)
        fail(prefix + ": the simulated input slew or wire does not match the stage");

    std::string driver_node = "driver output " + stage.driver_instance() + "/" + stage.driver_output;
    std::string receiver_node = "receiver pin " + stage.receiver_instance() + "/" + stage.receiver_pin;
    double derate = header.slew_derate();

    auto edge = [&](const std::string& e, bool rising) {
        std::string name = rising ? "rising" : "falling";
        std::string edge_name = prefix + ", input " + name + " edge: the ";
        auto check = [&](const std::string& key, const std::string& node) {
            double direction = point.at(key + e);
            if (direction != 1 && direction != -1)
                fail(edge_name + node + " has no crossing direction");
            if ((direction > 0) != rising)
                fail(edge_name + node + " crosses " + (direction > 0 ? "rising" : "falling") + ", the edge needs " +
                     name);
        };
        check("drvdir", driver_node);
        check("pindir", receiver_node);

        // the next edge starts from a settled pin
        double rail = rising ? vdd : 0;
        if (std::fabs(point.at("pinend" + e) - rail) > 0.01 * vdd)
            fail(edge_name + receiver_node + " has not settled within 1% of its rail at the end of the edge");

        StageFigures figures;
        figures.driver_delay = point.at("drv" + e) - point.at("in" + e);
        figures.driver_slew = std::fabs(point.at("drvhi" + e) - point.at("drvlo" + e)) * derate;
        figures.net_delay = point.at("pin" + e) - point.at("drv" + e);
        figures.receiver_slew = std::fabs(point.at("pinhi" + e) - point.at("pinlo" + e)) * derate;
        figures.stage_delay = point.at("pin" + e) - point.at("in" + e);
        if (!(figures.driver_delay > 0) || !(figures.stage_delay > 0) || !(figures.driver_slew > 0) ||
            !(figures.receiver_slew > 0))
            fail(edge_name + "driver delay, stage delay or a slew is not positive");
        return figures;
    };

    StageTiming timing;
    timing.stage = stage.name;
    timing.rise = edge("1", true);
    timing.fall = edge("2", false);
    return timing;
}

PointDecks wire_stage_jobs(const CharacterizeSetup& setup, const std::vector<Stage>& stages, int segments)
{
    std::vector<std::vector<Stage>> groups;
    for (const Stage& stage : stages) {
        auto group = groups.begin();
        while (group != groups.end() && !difference(group->front(), stage).empty())
            ++group;
        if (group == groups.end())
            groups.push_back({stage});
        else
            group->push_back(stage);
    }

    PointDecks result;
    for (const std::vector<Stage>& group : groups) {
        const Stage& first = group.front();
        SpiceJob job;
        job.name = first.driver + "/" + first.wire.family + "/" + picoseconds_text(first.input_slew) + "/" +
                   std::to_string(segments) + "_segments";
        job.deck = wire_stage_deck(setup, group, segments);
        job.points = static_cast<int>(group.size());
        job.transients = job.points;
        job.keys = wire_stage_keys();
        result.jobs.push_back(job);
        std::vector<std::string> names;
        for (const Stage& stage : group)
            names.push_back(stage.name);
        result.items.push_back(names);
    }
    return result;
}

}  // namespace headtail
