#include "characterize/cell.hpp"

#include "kit/error.hpp"

#include <optional>
#include <set>
#include <toml++/toml.hpp>

namespace headtail {

namespace {

std::string text_of(const toml::node_view<const toml::node>& node, const std::string& path, const std::string& what)
{
    auto value = node.value<std::string>();
    if (!value || value->empty())
        fail_at(path, node.node() ? static_cast<int>(node.node()->source().begin.line) : 0, what + " is missing");
    return *value;
}

std::map<std::string, int> levels_of(const toml::node_view<const toml::node>& node, const std::string& path)
{
    std::map<std::string, int> levels;
    if (!node)
        return levels;
    const toml::table* table = node.as_table();
    if (table == nullptr)
        fail_at(path, static_cast<int>(node.node()->source().begin.line), "levels must be a table of 0 and 1");
    for (const auto& [key, value] : *table) {
        auto level = value.value<int64_t>();
        if (!level || (*level != 0 && *level != 1))
            fail_at(path, static_cast<int>(value.source().begin.line), "level of " + std::string(key.str()) + " must be 0 or 1");
        levels[std::string(key.str())] = static_cast<int>(*level);
    }
    return levels;
}

int line_of(const toml::node& node)
{
    return static_cast<int>(node.source().begin.line);
}

const toml::table& table_of(const toml::node& node, const std::string& path, const std::string& what)
{
    const toml::table* table = node.as_table();
    if (table == nullptr)
        fail_at(path, line_of(node), what + " must be a table");
    return *table;
}

std::optional<int> stored_of(const toml::node_view<const toml::node>& node, const std::string& path)
{
    if (!node)
        return std::nullopt;
    auto level = node.value<int64_t>();
    if (!level || (*level != 0 && *level != 1))
        fail_at(path, line_of(*node.node()), "stored must be 0 or 1");
    return static_cast<int>(*level);
}

void check_input(const CellDescription& cell, const std::string& pin, int line, const std::string& what)
{
    for (const CellPin& candidate : cell.pins)
        if (candidate.name == pin) {
            if (candidate.direction != "input")
                fail_at(cell.path, line, what + " " + pin + " is not an input");
            return;
        }
    fail_at(cell.path, line, what + " " + pin + " is not a pin of " + cell.name);
}

// A sequential state: an active clear forces the stored bit to 0.
void check_stored(const CellDescription& cell, const std::map<std::string, int>& levels, const std::optional<int>& stored,
                  int line, const std::string& what)
{
    if (!cell.sequential())
        return;
    if (!stored)
        fail_at(cell.path, line, what + " of a sequential cell gives no stored bit");
    if (!cell.roles->clear.empty()) {
        auto clear = levels.find(cell.roles->clear);
        if (clear != levels.end() && clear->second == 0 && *stored != 0)
            fail_at(cell.path, line, what + " holds " + cell.roles->clear + " low, so its stored bit must be 0");
    }
}

}  // namespace

CellDescription read_cell(const std::string& path)
{
    toml::table table;
    try {
        table = toml::parse(read_text(path), path);
    } catch (const toml::parse_error& error) {
        fail_at(path, static_cast<int>(error.source().begin.line), std::string(error.description()));
    }
    const toml::table& root = table;
    CellDescription cell;
    cell.path = path;
    cell.name = text_of(root["name"], path, "name");
    if (auto power = root["power"].value<std::string>())
        cell.power = *power;
    if (auto ground = root["ground"].value<std::string>())
        cell.ground = *ground;

    // pins
    std::set<std::string> names;
    if (const toml::array* pins = root["pin"].as_array())
        for (const toml::node& node : *pins) {
            toml::node_view<const toml::node> view(&table_of(node, path, "pin"));
            CellPin pin;
            pin.name = text_of(view["name"], path, "pin name");
            pin.direction = text_of(view["direction"], path, "direction of pin " + pin.name);
            if (pin.direction != "input" && pin.direction != "output")
                fail_at(path, line_of(node), "direction of pin " + pin.name + " must be input or output");
            if (pin.direction == "output")
                pin.function = text_of(view["function"], path, "function of output " + pin.name);
            if (auto clock = view["clock"]; clock) {
                if (!clock.is_boolean() || pin.direction != "input")
                    fail_at(path, line_of(node), "clock of pin " + pin.name + " must be true or false on an input");
                pin.clock = *clock.value<bool>();
            }
            if (!names.insert(pin.name).second)
                fail_at(path, line_of(node), "pin " + pin.name + " is described twice");
            cell.pins.push_back(pin);
        }
    if (cell.pins.empty())
        fail_at(path, 0, "cell " + cell.name + " has no pins");

    // ff group and the roles of the sequential stimulus
    if (auto ff = root["ff"]; ff) {
        toml::node_view<const toml::node> view(&table_of(*ff.node(), path, "ff"));
        FlopGroup group;
        group.state = text_of(view["state"], path, "ff state");
        group.state_inverted = text_of(view["state_inverted"], path, "ff state_inverted");
        group.clocked_on = text_of(view["clocked_on"], path, "ff clocked_on");
        group.next_state = text_of(view["next_state"], path, "ff next_state");
        group.clear = view["clear"].value_or(std::string());
        group.preset = view["preset"].value_or(std::string());
        cell.ff = group;

        auto roles_node = root["sequential"];
        if (!roles_node)
            fail_at(path, line_of(*ff.node()), "a cell with an ff group needs a [sequential] table of pin roles");
        toml::node_view<const toml::node> roles_view(&table_of(*roles_node.node(), path, "sequential"));
        int line = line_of(*roles_node.node());
        SequentialRoles roles;
        roles.clock = text_of(roles_view["clock"], path, "sequential clock");
        roles.data = text_of(roles_view["data"], path, "sequential data");
        roles.clear = roles_view["clear"].value_or(std::string());
        roles.ties = levels_of(roles_view["ties"], path);
        check_input(cell, roles.clock, line, "clock");
        check_input(cell, roles.data, line, "data pin");
        if (!roles.clear.empty())
            check_input(cell, roles.clear, line, "clear pin");
        if (!cell.pin(roles.clock).clock)
            fail_at(path, line, "clock " + roles.clock + " is not marked clock = true");
        for (const CellPin& pin : cell.pins)
            if (pin.direction == "input" && pin.name != roles.clock && pin.name != roles.data &&
                pin.name != roles.clear && !roles.ties.count(pin.name))
                fail_at(path, line, "input " + pin.name + " has no role and no tie level");
        cell.roles = roles;
    } else if (root["sequential"]) {
        fail_at(path, line_of(*root["sequential"].node()), "pin roles are given for a cell without an ff group");
    }

    // arcs
    if (const toml::array* arcs = root["arc"].as_array())
        for (const toml::node& node : *arcs) {
            toml::node_view<const toml::node> view(&table_of(node, path, "arc"));
            CellArc arc;
            arc.related = text_of(view["related"], path, "arc related pin");
            arc.output = text_of(view["output"], path, "arc output");
            arc.type = view["type"].value_or(std::string("combinational"));
            if (arc.type == "rising_edge")
                arc.sense = view["sense"].value_or(std::string("non_unate"));
            else
                arc.sense = text_of(view["sense"], path, "arc sense");
            bool unate = arc.sense == "positive_unate" || arc.sense == "negative_unate";
            if (arc.type == "combinational" || arc.type == "clear" || arc.type == "preset") {
                if (!unate)
                    fail_at(path, line_of(node), "arc sense must be positive_unate or negative_unate");
            } else if (arc.type == "rising_edge") {
                if (arc.sense != "non_unate")
                    fail_at(path, line_of(node), "a rising_edge arc is non_unate");
            } else {
                fail_at(path, line_of(node), "arc type must be combinational, rising_edge, clear or preset");
            }
            if (cell.pin(arc.related).direction != "input" || cell.pin(arc.output).direction != "output")
                fail_at(path, line_of(node), "an arc runs from an input to an output");
            if (arc.sequential()) {
                if (!cell.sequential())
                    fail_at(path, line_of(node), "a " + arc.type + " arc needs an ff group");
                const std::string& expected = arc.type == "rising_edge" ? cell.roles->clock : cell.roles->clear;
                if (arc.related != expected)
                    fail_at(path, line_of(node), "a " + arc.type + " arc starts at " +
                                                     (expected.empty() ? std::string("a clear pin") : expected));
            }
            arc.side = levels_of(view["side"], path);
            cell.arcs.push_back(arc);
        }
    if (cell.arcs.empty())
        fail_at(path, 0, "cell " + cell.name + " has no arcs");

    // constraints and pulse widths
    if (const toml::array* constraints = root["constraint"].as_array())
        for (const toml::node& node : *constraints) {
            toml::node_view<const toml::node> view(&table_of(node, path, "constraint"));
            CellConstraint constraint;
            constraint.type = text_of(view["type"], path, "constraint type");
            constraint.pin = text_of(view["pin"], path, "constraint pin");
            constraint.related = text_of(view["related"], path, "constraint related pin");
            if (!cell.sequential())
                fail_at(path, line_of(node), "constraints need an ff group");
            bool data = constraint.type == "setup_rising" || constraint.type == "hold_rising";
            bool clear = constraint.type == "recovery_rising" || constraint.type == "removal_rising";
            if (!data && !clear)
                fail_at(path, line_of(node), "constraint type must be setup_rising, hold_rising, recovery_rising or removal_rising");
            if (constraint.pin != (data ? cell.roles->data : cell.roles->clear) || constraint.related != cell.roles->clock)
                fail_at(path, line_of(node), constraint.type + " constrains the " + (data ? "data" : "clear") +
                                                 " pin against the clock");
            cell.constraints.push_back(constraint);
        }
    if (const toml::array* pulses = root["pulse"].as_array())
        for (const toml::node& node : *pulses) {
            toml::node_view<const toml::node> view(&table_of(node, path, "pulse"));
            CellPulse pulse;
            pulse.pin = text_of(view["pin"], path, "pulse pin");
            pulse.level = text_of(view["level"], path, "pulse level");
            if (!cell.sequential())
                fail_at(path, line_of(node), "pulse widths need an ff group");
            if (pulse.level != "high" && pulse.level != "low")
                fail_at(path, line_of(node), "pulse level must be high or low");
            bool clock = pulse.pin == cell.roles->clock;
            bool clear = !cell.roles->clear.empty() && pulse.pin == cell.roles->clear && pulse.level == "low";
            if (!clock && !clear)
                fail_at(path, line_of(node), "a pulse width is of the clock, or of the clear pin held low");
            cell.pulses.push_back(pulse);
        }

    // leakage states
    if (const toml::array* states = root["leakage"].as_array())
        for (const toml::node& node : *states) {
            toml::node_view<const toml::node> view(&table_of(node, path, "leakage"));
            LeakageState state;
            state.when = text_of(view["when"], path, "leakage when");
            state.levels = levels_of(view["levels"], path);
            state.stored = stored_of(view["stored"], path);
            for (const CellPin& pin : cell.pins)
                if (pin.direction == "input" && !state.levels.count(pin.name))
                    fail_at(path, line_of(node), "leakage state " + state.when + " gives no level for input " + pin.name);
            check_stored(cell, state.levels, state.stored, line_of(node), "leakage state " + state.when);
            cell.leakage.push_back(state);
        }
    if (cell.leakage.empty())
        fail_at(path, 0, "cell " + cell.name + " has no leakage states");

    // capacitance states of a sequential cell
    if (const toml::array* states = root["capacitance"].as_array())
        for (const toml::node& node : *states) {
            toml::node_view<const toml::node> view(&table_of(node, path, "capacitance"));
            CapacitanceState state;
            state.pin = text_of(view["pin"], path, "capacitance pin");
            state.levels = levels_of(view["levels"], path);
            state.stored = stored_of(view["stored"], path);
            check_input(cell, state.pin, line_of(node), "capacitance pin");
            for (const CellPin& pin : cell.pins)
                if (pin.direction == "input" && pin.name != state.pin && !state.levels.count(pin.name))
                    fail_at(path, line_of(node), "capacitance state of " + state.pin + " gives no level for input " + pin.name);
            if (state.levels.count(state.pin))
                fail_at(path, line_of(node), "capacitance state of " + state.pin + " gives a level for the pin itself");
            check_stored(cell, state.levels, state.stored, line_of(node), "capacitance state of " + state.pin);
            cell.capacitance.push_back(state);
        }
    if (cell.sequential())
        for (const CellPin& pin : cell.pins) {
            if (pin.direction != "input")
                continue;
            int count = 0;
            for (const CapacitanceState& state : cell.capacitance)
                count += state.pin == pin.name;
            if (count != 1)
                fail_at(path, 0, "a sequential cell gives exactly one capacitance state for input " + pin.name);
        }
    return cell;
}

}  // namespace headtail
