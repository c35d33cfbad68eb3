#include "characterize/sequential.hpp"

#include "characterize/driver_shape.hpp"
#include "characterize/pin_capacitance.hpp"
#include "kit/error.hpp"
#include "kit/spice_ports.hpp"
#include "plan/logic.hpp"
#include "spice/deck.hpp"
#include "spice/instance.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace headtail {

namespace {

using Point = std::pair<double, double>;

// clock high time of every pulse
constexpr double high_time = 1.2e-9;
// Clock high time of the launches of a clock arc deck, whose energy windows end as the clock falls.
// Q of sg13g2_sdfbbp_1 into 128 fF takes 0.63 ns to its 50% point and 0.52 ns from 20% to 80%, and
// with 1.2 ns its rising window missed part of the load's charge.
constexpr double launch_high_time = 3e-9;

// State deck: a leakage point settles for 400 us and averages over its last 20 us, because the
// static current of a flop falls for hundreds of microseconds after its last edge (by 1.8% between
// 20 us and 200 us in one state). A toggling point waits 6 ns at the fine step.
constexpr double leakage_quiet = 400e-6;
constexpr double leakage_window = 20e-6;
constexpr double leakage_toggle = 1e-6;
constexpr double leakage_step = 100e-9;
constexpr double toggle_quiet = 6e-9;
constexpr double toggle_window = 2e-9;
constexpr double toggle_time = 2e-9;

std::string text_of(double value, const char* format)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, format, value);
    return buffer;
}

const SequentialRoles& roles_of(const CellDescription& cell)
{
    if (!cell.roles)
        fail_at(cell.path, 0, cell.name + " has no sequential pin roles");
    return *cell.roles;
}

// Values shared by the sequential decks.
std::map<std::string, std::string> common_values(const CharacterizeSetup& setup, const CellDescription& cell)
{
    auto values = deck_values(setup, cell.name);
    values.insert({
        {"t1", spice_number(setup.grid.edge_start)},
        {"high", spice_number(high_time)},
        {"settle", spice_number(setup.grid.settle)},
        {"data_ramp", spice_number(setup.grid.capacitance_slew / 0.6)},
    });
    return values;
}

// Sources for inputs held at levels, then the asynchronous pins that the deck does not drive, inactive.
std::string tie_sources(const CharacterizeSetup& setup, const SequentialRoles& roles, const std::map<std::string, int>& levels,
                        const std::string& driven, std::map<std::string, std::string>& nodes)
{
    std::string out;
    auto tie = [&](const std::string& pin, int level) {
        nodes[pin] = "tie_" + pin;
        out += "vtie_" + pin + " tie_" + pin + " 0 " + spice_number(level * setup.vdd) + "\n";
    };
    for (const auto& [pin, level] : levels)
        tie(pin, level);
    for (const std::string& pin : roles.asynchronous())
        if (pin != driven)
            tie(pin, 1);
    return out;
}

// Whether a when holds under levels, where it reads only pins that have one
bool when_holds(const CellDescription& cell, const CellArc& arc, const std::map<std::string, int>& levels)
{
    if (arc.when.empty())
        return true;
    std::map<std::string, int> all = levels;
    for (const std::string& pin : cell.roles->asynchronous())
        all.emplace(pin, 1);
    try {
        return LogicExpression(arc.when).evaluate(all) == 1;
    } catch (const Error& error) {
        fail_at(cell.path, 0, "cell " + cell.name + " arc " + arc.related + " to " + arc.output + ": " + error.what());
    }
}

void output_nodes(const CellDescription& cell, const std::string& measured, std::map<std::string, std::string>& nodes)
{
    for (const CellPin& pin : cell.pins)
        if (pin.direction == "output")
            nodes[pin.name] = pin.name == measured ? "out" : "open_" + pin.name;
}

void check_ramp(const CellDescription& cell, double slew, const std::string& what)
{
    // the priming pulse must end before the first launch 3 ns later
    double ramp = slew / 0.6;
    if (2 * ramp + high_time > 2.8e-9)
        fail_at(cell.path, 0, what + " slew " + text_of(slew * 1e12, "%.1f") + " ps is too slow for the sequential decks");
}

void check_level(double value, double expected, double vdd, const std::string& where, const std::string& what)
{
    if (std::fabs(value - expected) > 0.1 * vdd)
        fail(where + ": " + what + " is " + text_of(value, "%.3f") + " V, not " + text_of(expected, "%.2f") + " V");
}

}  // namespace

std::vector<std::string> clock_arc_keys()
{
    return {"slew", "load", "ta1",  "tb1",  "ta2",  "tb2", "vbegin", "in1", "out1", "lo1",  "hi1", "vend1",
            "qdd1", "idd0", "idd1", "vmid", "in2", "out2", "lo2",    "hi2", "vend2", "qdd2", "idd2", "idd3"};
}

ClockSide default_clock_side(const CellDescription& cell)
{
    const SequentialRoles& roles = roles_of(cell);
    ClockSide side;
    side.pin = roles.data;
    for (const std::string& pin : free_inputs(cell))
        if (pin != roles.data)
            side.levels[pin] = roles.ties.at(pin);
    return side;
}

std::string side_text(const std::string& pin, const std::map<std::string, int>& levels)
{
    std::string text = levels_text(levels);
    if (pin.empty())
        return text;
    return pin + " launching" + (text.empty() ? "" : " " + text);
}

std::vector<ClockSide> clock_arc_sides(const CellDescription& cell, const CellArc& arc)
{
    roles_of(cell);
    auto inputs = free_inputs(cell);
    std::vector<ClockSide> sides;
    for (const std::string& pin : inputs) {
        std::vector<std::string> others;
        for (const std::string& other : inputs)
            if (other != pin)
                others.push_back(other);
        for (unsigned code = 0; code < (1u << others.size()); ++code) {
            ClockSide side{pin, {}};
            for (size_t n = 0; n < others.size(); ++n)
                side.levels[others[n]] = (code >> (others.size() - 1 - n)) & 1;
            std::map<std::string, int> low = side.levels, high = side.levels;
            low[pin] = 0;
            high[pin] = 1;
            if (next_state_of(cell, low) != next_state_of(cell, high) && when_holds(cell, arc, low) &&
                when_holds(cell, arc, high))
                sides.push_back(side);
        }
    }
    if (sides.empty())
        fail_at(cell.path, 0, "cell " + cell.name + " arc " + arc.related + " to " + arc.output +
                                  ": no side state that its when allows launches a new value");
    return sides;
}

std::string clock_arc_deck(const CharacterizeSetup& setup, const CellDescription& cell, const CellArc& arc,
                           const std::vector<Point>& points, double step_limit)
{
    return clock_arc_deck(setup, cell, arc, points, step_limit, default_clock_side(cell));
}

std::string clock_arc_deck(const CharacterizeSetup& setup, const CellDescription& cell, const CellArc& arc,
                           const std::vector<Point>& points, double step_limit, const ClockSide& side)
{
    const LibertyHeader& header = setup.header;
    const SequentialRoles& roles = roles_of(cell);
    double vdd = setup.vdd;

    std::map<std::string, std::string> nodes{{cell.power, "vdd"}, {cell.ground, "vss"}, {roles.clock, "clk"}, {side.pin, "d"}};
    std::string ties = tie_sources(setup, roles, side.levels, "", nodes);
    output_nodes(cell, arc.output, nodes);

    // the launching pin's level before the first launch, so that the output rises at it
    std::map<std::string, int> low = side.levels;
    low[side.pin] = 0;
    int output_low = output_level(cell, arc.output, next_state_of(cell, low), false);
    std::map<std::string, int> high = side.levels;
    high[side.pin] = 1;
    if (output_level(cell, arc.output, next_state_of(cell, high), false) == output_low)
        fail_at(cell.path, 0, "cell " + cell.name + " arc " + arc.related + " to " + arc.output + ": " + side.pin +
                                  " launches no new value with " + side_text("", side.levels));

    std::vector<double> slews, loads;
    for (const auto& [slew, load] : points) {
        check_ramp(cell, slew, "clock");
        slews.push_back(slew);
        loads.push_back(load);
    }
    auto values = common_values(setup, cell);
    values.insert({
        {"related", arc.related},
        {"output", arc.output},
        {"first_slew", spice_number(slews.front())},
        {"first_load", spice_number(loads.front())},
        {"data_old", spice_number(output_low == 0 ? 0 : vdd)},
        {"launch_high", spice_number(launch_high_time)},
        {"tie_sources", ties},
        {"instance", dut_instance(cell, read_subckt_ports(setup.kit.stdcell_spice(), cell.name), nodes)},
        {"slews", spice_list(slews)},
        {"loads", spice_list(loads)},
        {"points", std::to_string(points.size())},
        {"step_limit", spice_number(step_limit)},
        {"print_step", spice_number(std::min(step_limit, 1e-12))},
        {"vin_delay_rise", spice_number(header.delay_threshold_rise() * vdd)},
        {"vout_delay_1", spice_number(header.output_threshold_rise() * vdd)},
        {"vout_delay_2", spice_number(header.output_threshold_fall() * vdd)},
        {"vout_lower_1", spice_number(header.slew_lower_rise() * vdd)},
        {"vout_upper_1", spice_number(header.slew_upper_rise() * vdd)},
        {"vout_lower_2", spice_number(header.slew_lower_fall() * vdd)},
        {"vout_upper_2", spice_number(header.slew_upper_fall() * vdd)},
    });
    return render_template_file(setup.decks + "/seq_clock_arcs.sp", values);
}

PointResult clock_arc_point(const TaggedPoint& point, const LibertyHeader& header, double vdd, const std::string& where)
{
    PointResult result;
    result.slew = point.at("slew");
    result.load = point.at("load");

    // known state before each launch, and the new value after it
    check_level(point.at("vbegin"), 0, vdd, where, "the output before the first launch");
    check_level(point.at("vend1"), vdd, vdd, where, "the output after the first launch");
    check_level(point.at("vmid"), vdd, vdd, where, "the output before the second launch");
    check_level(point.at("vend2"), 0, vdd, where, "the output after the second launch");

    double derate = header.slew_derate();
    result.delay_rise = point.at("out1") - point.at("in1");
    result.delay_fall = point.at("out2") - point.at("in2");
    result.transition_rise = std::fabs(point.at("hi1") - point.at("lo1")) * derate;
    result.transition_fall = std::fabs(point.at("hi2") - point.at("lo2")) * derate;

    // supply energy less leakage, and less the load's C V^2 on the rising output
    double window_1 = point.at("tb1") - point.at("ta1");
    double window_2 = point.at("tb2") - point.at("ta2");
    double leak_1 = -0.5 * (point.at("idd0") + point.at("idd1")) * window_1;
    double leak_2 = -0.5 * (point.at("idd2") + point.at("idd3")) * window_2;
    result.energy_rise = vdd * (-point.at("qdd1") - leak_1 - result.load * vdd);
    result.energy_fall = vdd * (-point.at("qdd2") - leak_2);

    if (!(result.delay_rise > 0) || !(result.delay_fall > 0) || !(result.transition_rise > 0) ||
        !(result.transition_fall > 0))
        fail(where + ": a delay or slew is not positive");
    return result;
}

std::vector<SideState> clear_arc_sides(const CellDescription& cell, const CellArc& arc)
{
    const SequentialRoles& roles = roles_of(cell);
    std::vector<std::string> pins{roles.clock};
    for (const std::string& pin : free_inputs(cell))
        pins.push_back(pin);
    std::vector<SideState> sides;
    for (unsigned code = 0; code < (1u << pins.size()); ++code) {
        SideState side;
        for (size_t n = 0; n < pins.size(); ++n)
            side[pins[n]] = (code >> (pins.size() - 1 - n)) & 1;
        if (when_holds(cell, arc, side))
            sides.push_back(side);
    }
    if (sides.empty())
        fail_at(cell.path, 0, "cell " + cell.name + " arc " + arc.related + " to " + arc.output +
                                  ": its when allows no side state");
    return sides;
}

std::vector<std::string> clear_arc_keys()
{
    return {"slew", "load", "clock", "ta1", "tb1", "vbegin", "in1", "out1",
            "lo1",  "hi1",  "vend1", "qdd1", "idd0", "idd1"};
}

std::string clear_arc_deck(const CharacterizeSetup& setup, const CellDescription& cell, const CellArc& arc,
                           const std::vector<Point>& points, const std::vector<SideState>& sides, double step_limit)
{
    const LibertyHeader& header = setup.header;
    const SequentialRoles& roles = roles_of(cell);
    double vdd = setup.vdd;
    if (sides.size() != points.size() || points.empty())
        fail("clear arc deck of " + cell.name + ": one side state is needed for each point");
    if (arc.related != roles.clear && arc.related != roles.preset)
        fail_at(cell.path, 0, "cell " + cell.name + " arc " + arc.related + " to " + arc.output +
                                  " does not start at a clear or preset pin");

    std::map<std::string, std::string> nodes{{cell.power, "vdd"}, {cell.ground, "vss"}, {roles.clock, "clk"},
                                             {arc.related, "clr"}};
    std::string ties = tie_sources(setup, roles, {}, arc.related, nodes);
    output_nodes(cell, arc.output, nodes);

    // the priming edge stores the bit that the pin moves away from, through the data pin with the
    // other free inputs at their tie levels, and they move to the point's side levels 1 ns later
    int forced = arc.related == roles.clear ? 0 : 1;
    std::map<std::string, int> priming;
    for (const std::string& pin : free_inputs(cell))
        if (pin != roles.data)
            priming[pin] = roles.ties.at(pin);
    priming[roles.data] = 1 - forced;
    if (next_state_of(cell, priming) != 1 - forced) {
        priming[roles.data] = forced;
        if (next_state_of(cell, priming) != 1 - forced)
            fail_at(cell.path, 0, cell.name + ": the data pin cannot store " + std::to_string(1 - forced) + " at the tie levels");
    }
    bool rises = output_level(cell, arc.output, forced, false) == 1;

    std::vector<double> slews, loads, clocks;
    std::map<std::string, std::vector<double>> levels;
    for (size_t i = 0; i < points.size(); ++i) {
        slews.push_back(points[i].first);
        loads.push_back(points[i].second);
        clocks.push_back(sides[i].at(roles.clock) * vdd);
        for (const std::string& pin : free_inputs(cell)) {
            auto level = sides[i].find(pin);
            if (level == sides[i].end())
                fail("clear arc deck of " + cell.name + ": a side state gives no level for " + pin);
            levels[pin].push_back(level->second * vdd);
        }
    }
    std::string params = ".param", sources, vectors, alter;
    for (const std::string& pin : free_inputs(cell)) {
        std::string name = "side_" + pin;
        nodes[pin] = "in_" + pin;
        params += " " + name + "=" + spice_number(levels[pin].front());
        std::string prime = spice_number(priming.at(pin) * vdd);
        sources += "v_" + pin + " in_" + pin + " 0 pwl(0 " + prime + " {td1-cr/2} " + prime + " {td1+cr/2} {" + name + "})\n";
        vectors += "compose pt_" + name + " values " + spice_list(levels[pin]) + " 0\n";
        alter += "  let v_" + name + " = pt_" + name + "[k]\n  alterparam " + name + " = $&v_" + name + "\n";
    }

    auto values = common_values(setup, cell);
    values.insert({
        {"related", arc.related},
        {"output", arc.output},
        {"first_slew", spice_number(slews.front())},
        {"first_load", spice_number(loads.front())},
        {"first_clock", spice_number(clocks.front())},
        {"edge_name", setup.input_edge.source},
        {"clear_edge", shape_points(setup.input_edge, header, "tstart", false)},
        {"side_params", params},
        {"side_sources", sources},
        {"side_vectors", vectors},
        {"side_alter", alter},
        {"tie_sources", ties},
        {"instance", dut_instance(cell, read_subckt_ports(setup.kit.stdcell_spice(), cell.name), nodes)},
        {"slews", spice_list(slews)},
        {"loads", spice_list(loads)},
        {"clock_levels", spice_list(clocks)},
        {"points", std::to_string(points.size())},
        {"step_limit", spice_number(step_limit)},
        {"print_step", spice_number(std::min(step_limit, 1e-12))},
        {"vin_delay_fall", spice_number(header.delay_threshold_fall() * vdd)},
        {"vout_delay_1", spice_number((rises ? header.output_threshold_rise() : header.output_threshold_fall()) * vdd)},
        {"vout_lower_1", spice_number((rises ? header.slew_lower_rise() : header.slew_lower_fall()) * vdd)},
        {"vout_upper_1", spice_number((rises ? header.slew_upper_rise() : header.slew_upper_fall()) * vdd)},
    });
    return render_template_file(setup.decks + "/seq_clear_arcs.sp", values);
}

PointResult clear_arc_point(const TaggedPoint& point, const LibertyHeader& header, double vdd, const CellArc& arc,
                            const std::string& where)
{
    PointResult result;
    result.slew = point.at("slew");
    result.load = point.at("load");
    bool rises = arc.type == "preset";
    if ((arc.type == "clear") != (arc.sense == "positive_unate"))
        fail(where + ": a clear arc is positive_unate and a preset arc negative_unate");

    check_level(point.at("vbegin"), rises ? 0 : vdd, vdd, where, "the output before " + arc.related + " moves");
    check_level(point.at("vend1"), rises ? vdd : 0, vdd, where, "the output after " + arc.related + " moves");

    double delay = point.at("out1") - point.at("in1");
    double slew = std::fabs(point.at("hi1") - point.at("lo1")) * header.slew_derate();
    double window = point.at("tb1") - point.at("ta1");
    double leak = -0.5 * (point.at("idd0") + point.at("idd1")) * window;
    double energy = vdd * (-point.at("qdd1") - leak - (rises ? result.load * vdd : 0));
    if (!(delay > 0) || !(slew > 0))
        fail(where + ": a delay or slew is not positive");
    if (rises)
        result.delay_rise = delay, result.transition_rise = slew, result.energy_rise = energy;
    else
        result.delay_fall = delay, result.transition_fall = slew, result.energy_fall = energy;
    return result;
}

namespace {

std::vector<std::string> inputs_of(const CellDescription& cell)
{
    std::vector<std::string> inputs;
    for (const CellPin& pin : cell.pins)
        if (pin.direction == "input")
            inputs.push_back(pin.name);
    return inputs;
}

// Level at which a toggling input rests: the clock low, the data pin at the stored bit, a clear or
// preset pin inactive, any other input at its tie level.
int resting_level(const CellDescription& cell, const CapacitanceState& state)
{
    const SequentialRoles& roles = *cell.roles;
    if (state.pin == roles.clock)
        return 0;
    if (state.pin == roles.data)
        return *state.stored;
    if (state.pin == roles.clear || state.pin == roles.preset)
        return 1;
    return roles.ties.at(state.pin);
}

}  // namespace

int state_points(const CellDescription& cell, size_t slews)
{
    return static_cast<int>(cell.leakage.size()) + state_edge_points(cell, slews);
}

int state_edge_points(const CellDescription& cell, size_t slews)
{
    return static_cast<int>(cell.capacitance.size() * slews);
}

std::vector<std::string> state_edge_keys()
{
    return {"slew", "lorise", "hirise", "qrise", "hifall", "lofall", "qfall"};
}

std::vector<std::string> state_keys(const CellDescription& cell)
{
    std::vector<std::string> keys{"stored", "ta", "tb", "tend", "idd", "iddend", "qdd1", "qdd2"};
    for (const std::string& pin : inputs_of(cell))
        for (const char* prefix : {"ipin_", "q1_", "q2_"})
            keys.push_back(prefix + pin);
    for (const CellPin& pin : cell.pins)
        if (pin.direction == "output") {
            keys.push_back("vo_" + pin.name);
            keys.push_back("voend_" + pin.name);
        }
    return keys;
}

std::string state_deck(const CharacterizeSetup& setup, const CellDescription& cell)
{
    const SequentialRoles& roles = roles_of(cell);
    double vdd = setup.vdd;
    auto inputs = inputs_of(cell);

    // per point: the stored bit, the toggle slew, each input's level and whether it toggles
    std::vector<double> stored, slews, quiet, windows, toggle_times, steps;
    std::map<std::string, std::vector<double>> levels, toggles;
    for (const LeakageState& state : cell.leakage) {
        stored.push_back(*state.stored);
        slews.push_back(setup.grid.capacitance_slew);
        quiet.push_back(leakage_quiet);
        windows.push_back(leakage_window);
        toggle_times.push_back(leakage_toggle);
        steps.push_back(leakage_step);
        for (const std::string& pin : inputs) {
            levels[pin].push_back(state.levels.at(pin) * vdd);
            toggles[pin].push_back(0);
        }
    }
    for (const CapacitanceState& state : cell.capacitance)
        for (double slew : setup.slew_index) {
            if (slew / 0.6 > 0.5 * toggle_time)
                fail_at(cell.path, 0, "slew " + text_of(slew * 1e12, "%.1f") + " ps is too slow for the toggle of " + state.pin);
            stored.push_back(*state.stored);
            slews.push_back(slew);
            quiet.push_back(toggle_quiet);
            windows.push_back(toggle_window);
            toggle_times.push_back(toggle_time);
            steps.push_back(std::min(slew / 0.6 / 10, setup.grid.step_limit));
            for (const std::string& pin : inputs) {
                bool toggling = pin == state.pin;
                levels[pin].push_back((toggling ? resting_level(cell, state) : state.levels.at(pin)) * vdd);
                toggles[pin].push_back(toggling ? 1 : 0);
            }
        }

    if (stored.empty())
        fail_at(cell.path, 0, cell.name + " has no leakage or capacitance state");

    std::map<std::string, std::string> nodes{{cell.power, "vdd"}, {cell.ground, "vss"}};
    std::string params, sources, vectors, alter, measures, outputs, edges, echo;
    for (const std::string& pin : inputs) {
        nodes[pin] = "in_" + pin;
        params += ".param lv_" + pin + "=" + spice_number(levels[pin].front()) + " tg_" + pin + "=" +
                  spice_number(toggles[pin].front()) + "\n";
        std::string level = "{lv_" + pin + "}";
        std::string away = "{lv_" + pin + "+tg_" + pin + "*(vdd-2*lv_" + pin + ")}";
        std::string toggle = " {ta} " + level + " {ta+tramp} " + away + " {tb} " + away + " {tb+tramp} " + level;
        std::string wave;
        std::string tie_level = roles.ties.count(pin) ? spice_number(roles.ties.at(pin) * vdd) : "0";
        if (pin == roles.clock)
            wave = "0 0 {tp-cr/2} 0 {tp+cr/2} {vdd} {tp+cr/2+high} {vdd} {tp+1.5*cr+high} " + level;
        else if (pin == roles.data)
            wave = "0 {stored*vdd} {td1-cr/2} {stored*vdd} {td1+cr/2} " + level;
        else if (pin == roles.clear || pin == roles.preset)
            wave = "0 {vdd} {td1-cr/2} {vdd} {td1+cr/2} " + level;
        else if (roles.ties.count(pin))
            // at its tie level for the priming edge, so that the data pin stores the bit
            wave = "0 " + tie_level + " {td1-cr/2} " + tie_level + " {td1+cr/2} " + level;
        else
            wave = "0 " + level;
        sources += "v_" + pin + " in_" + pin + " 0 pwl(" + wave + toggle + ")\n";
        vectors += "compose pt_lv_" + pin + " values " + spice_list(levels[pin]) + " 0\n";
        vectors += "compose pt_tg_" + pin + " values " + spice_list(toggles[pin]) + " 0\n";
        alter += "  let v_lv_" + pin + " = pt_lv_" + pin + "[k]\n";
        alter += "  alterparam lv_" + pin + " = $&v_lv_" + pin + "\n";
        alter += "  let v_tg_" + pin + " = pt_tg_" + pin + "[k]\n";
        alter += "  alterparam tg_" + pin + " = $&v_tg_" + pin + "\n";
        measures += "  meas tran ipin_" + pin + " avg i(v_" + pin + ") from=$&tl to=$&ta\n";
        measures += "  meas tran q1_" + pin + " integ i(v_" + pin + ") from=$&ta to=$&tb\n";
        measures += "  meas tran q2_" + pin + " integ i(v_" + pin + ") from=$&tb to=$&tend\n";
        echo += " ipin_" + pin + "=$&ipin_" + pin + " q1_" + pin + "=$&q1_" + pin + " q2_" + pin + "=$&q2_" + pin;
    }

    // the toggling pin's crossings of the slew thresholds, each edge in its own window, and its
    // charge there from the running integral of the source current, as in decks/comb_sweep.sp
    const LibertyHeader& header = setup.header;
    for (const CapacitanceState& state : cell.capacitance) {
        const std::string& pin = state.pin;
        bool rises_first = resting_level(cell, state) == 0;
        std::string rise_after = rises_first ? "$&ta" : "$&tb";
        std::string fall_after = rises_first ? "$&tb" : "$&ta";
        std::string node = "v(in_" + pin + ")";
        auto crossing = [&](const std::string& name, double level, const std::string& after) {
            return "    meas tran " + name + " when " + node + "=" + spice_number(level * vdd) + " cross=1 td=" + after +
                   "\n    meas tran q" + name + " find qpin at=$&" + name + "\n";
        };
        edges += "  if v_tg_" + pin + " > 0.5\n";
        edges += "    let qpin = integ(i(v_" + pin + "))\n";
        edges += crossing("lorise", header.slew_lower_rise(), rise_after);
        edges += crossing("hirise", header.slew_upper_rise(), rise_after);
        edges += crossing("hifall", header.slew_upper_fall(), fall_after);
        edges += crossing("lofall", header.slew_lower_fall(), fall_after);
        edges += "    let qrise = qhirise - qlorise\n";
        edges += "    let qfall = qlofall - qhifall\n";
        edges += "    echo \"HC $&kc slew=$&s lorise=$&lorise hirise=$&hirise qrise=$&qrise hifall=$&hifall "
                 "lofall=$&lofall qfall=$&qfall\"\n";
        edges += "  end\n";
    }
    for (const CellPin& pin : cell.pins)
        if (pin.direction == "output") {
            nodes[pin.name] = "open_" + pin.name;
            outputs += "  meas tran vo_" + pin.name + " find v(open_" + pin.name + ") at=$&ta\n";
            outputs += "  meas tran voend_" + pin.name + " find v(open_" + pin.name + ") at=$&tend\n";
            echo += " vo_" + pin.name + "=$&vo_" + pin.name + " voend_" + pin.name + "=$&voend_" + pin.name;
        }

    auto values = common_values(setup, cell);
    values.insert({
        {"ramp", spice_number(setup.grid.capacitance_slew / 0.6)},
        {"first_quiet", spice_number(quiet.front())},
        {"quiet", spice_list(quiet)},
        {"windows", spice_list(windows)},
        {"steps", spice_list(steps)},
        {"first_toggle", spice_number(toggle_times.front())},
        {"toggles", spice_list(toggle_times)},
        {"level_params", params},
        {"sources", sources},
        {"instance", dut_instance(cell, read_subckt_ports(setup.kit.stdcell_spice(), cell.name), nodes)},
        {"stored", spice_list(stored)},
        {"first_slew", spice_number(slews.front())},
        {"slews", spice_list(slews)},
        {"leakage_points", std::to_string(cell.leakage.size())},
        {"edge_measures", edges},
        {"level_vectors", vectors},
        {"level_alter", alter},
        {"points", std::to_string(stored.size())},
        {"print_step", spice_number(std::min(setup.grid.step_limit, 1e-12))},
        {"pin_measures", measures},
        {"output_measures", outputs},
        {"echo", echo},
    });
    return render_template_file(setup.decks + "/seq_states.sp", values);
}

SpiceJob state_job(const CharacterizeSetup& setup, const CellDescription& cell)
{
    SpiceJob job;
    job.name = cell.name + "/states";
    job.deck = state_deck(setup, cell);
    job.points = state_points(cell, setup.slew_index.size());
    job.transients = job.points;
    job.keys = state_keys(cell);
    job.record_tag = "HC";
    size_t slews = setup.slew_index.size();
    job.check = [cell, slews](const std::string& lines, const std::string& source) {
        state_edges(lines, cell, slews, source);
    };
    return job;
}

std::vector<TaggedPoint> state_edges(const std::string& lines, const CellDescription& cell, size_t slews,
                                     const std::string& source)
{
    return parse_tagged(lines, "HC", state_edge_points(cell, slews), state_edge_keys(), source);
}

StateFigures read_states(const std::vector<TaggedPoint>& points, const std::vector<TaggedPoint>& edges,
                         const CellDescription& cell, const CharacterizeSetup& setup, const std::string& source)
{
    const std::vector<double>& slews = setup.slew_index;
    double vdd = setup.vdd;
    if (points.size() != static_cast<size_t>(state_points(cell, slews.size())))
        fail(source + ": the state deck of " + cell.name + " gave " + std::to_string(points.size()) + " points");
    if (edges.size() != static_cast<size_t>(state_edge_points(cell, slews.size())))
        fail(source + ": the state deck of " + cell.name + " gave " + std::to_string(edges.size()) + " toggling edges");
    auto pins = inputs_of(cell);
    StateFigures figures;

    // every output shows the stored bit, before the toggle and after it
    auto check_outputs = [&](const TaggedPoint& point, int stored, bool both_active, const std::string& where) {
        for (const CellPin& pin : cell.pins) {
            if (pin.direction != "output")
                continue;
            double expected = output_level(cell, pin.name, stored, both_active) * vdd;
            check_level(point.at("vo_" + pin.name), expected, vdd, where, "output " + pin.name + " before the toggle");
            check_level(point.at("voend_" + pin.name), expected, vdd, where, "output " + pin.name + " after the toggle");
        }
    };

    size_t n = 0;
    for (const LeakageState& state : cell.leakage) {
        const TaggedPoint& point = points[n++];
        std::string where = source + " " + cell.name + " state " + state.when;
        bool both_active = !cell.roles->clear.empty() && !cell.roles->preset.empty() &&
                           state.levels.at(cell.roles->clear) == 0 && state.levels.at(cell.roles->preset) == 0;
        check_outputs(point, *state.stored, both_active, where);

        // every source counts, the input drivers' gate leakage too
        double power = -vdd * point.at("idd");
        for (const std::string& pin : pins)
            power -= state.levels.at(pin) * vdd * point.at("ipin_" + pin);
        if (!(power > 0))
            fail(where + ": leakage power is not positive");
        figures.leakage.emplace_back(state.when, power);
    }

    const LibertyHeader& header = setup.header;
    double span_rise = (header.slew_upper_rise() - header.slew_lower_rise()) * vdd;
    double span_fall = (header.slew_upper_fall() - header.slew_lower_fall()) * vdd;
    size_t e = 0;
    for (const CapacitanceState& state : cell.capacitance) {
        CapacitanceSweep& sweep = figures.capacitance[state.pin];
        std::vector<InputPinModel> models;
        for (double slew : slews) {
            const TaggedPoint& point = points[n++];
            const TaggedPoint& edge = edges[e++];
            std::string where = source + " " + cell.name + " toggling " + state.pin + " at " +
                                text_of(slew * 1e12, "%.1f") + " ps";
            check_outputs(point, *state.stored, false, where);
            if (std::fabs(edge.at("slew") - slew) > 1e-4 * slew)
                fail(where + ": the toggling edge was run at " + text_of(edge.at("slew") * 1e12, "%.3f") + " ps");

            // the pin rises first where it rests low
            bool rises_first = resting_level(cell, state) == 0;
            double q1 = point.at("q1_" + state.pin), q2 = point.at("q2_" + state.pin);
            double static_1 = -point.at("idd") * (point.at("tb") - point.at("ta"));
            double static_2 = -point.at("iddend") * (point.at("tend") - point.at("tb"));
            double energy_1 = vdd * (-point.at("qdd1") - static_1);
            double energy_2 = vdd * (-point.at("qdd2") - static_2);
            InputPinModel model;
            model.has_energy = true;
            model.capacitance_rise = edge_capacitance(edge.at("lorise"), edge.at("hirise"), edge.at("qrise"), span_rise, true, where);
            model.capacitance_fall = edge_capacitance(edge.at("hifall"), edge.at("lofall"), edge.at("qfall"), span_fall, false, where);
            double swing_rise = -(rises_first ? q1 : q2) / vdd;
            double swing_fall = (rises_first ? q2 : q1) / vdd;
            model.energy_rise = rises_first ? energy_1 : energy_2;
            model.energy_fall = rises_first ? energy_2 : energy_1;
            if (!(model.capacitance_rise > 0) || !(model.capacitance_fall > 0) || !(swing_rise > 0) || !(swing_fall > 0))
                fail(where + ": pin capacitance is not positive");
            sweep.add(slew, model.capacitance_rise, model.capacitance_fall, swing_rise, swing_fall);
            models.push_back(model);
        }
        figures.inputs[state.pin] = models.at(nearest_slew(slews, setup.grid.capacitance_slew));
    }
    return figures;
}

}  // namespace headtail
