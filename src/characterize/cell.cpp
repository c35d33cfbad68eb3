#include "characterize/cell.hpp"

#include "kit/error.hpp"
#include "plan/logic.hpp"

#include <algorithm>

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

// A sequential state: active asynchronous pins force the stored bit, and an input with no level
// rests inactive.
void check_stored(const CellDescription& cell, const std::map<std::string, int>& levels, const std::optional<int>& stored,
                  int line, const std::string& what)
{
    if (!cell.sequential())
        return;
    if (!stored)
        fail_at(cell.path, line, what + " of a sequential cell gives no stored bit");
    std::map<std::string, int> all = levels;
    for (const std::string& pin : cell.roles->asynchronous())
        all.emplace(pin, 1);
    int forced = forced_state(cell, all);
    if (forced >= 0 && *stored != forced)
        fail_at(cell.path, line, what + " holds its asynchronous pins so that the stored bit is " + std::to_string(forced));
}

// A when of an arc: a valid expression of the cell's inputs
std::string when_of(const CellDescription& cell, const CellArc& arc, const std::string& text, int line)
{
    std::string where = "cell " + cell.name + " arc " + arc.related + " to " + arc.output;
    try {
        LogicExpression when(text);
        for (const std::string& pin : when.pins()) {
            bool input = false;
            for (const CellPin& candidate : cell.pins)
                input = input || (candidate.name == pin && candidate.direction == "input");
            if (!input)
                fail_at(cell.path, line, where + ": when \"" + text + "\" reads " + pin + ", which is no input of the cell");
        }
    } catch (const Error& error) {
        std::string message = error.what();
        if (message.find(where) != std::string::npos)
            throw;
        fail_at(cell.path, line, where + ": " + message);
    }
    return text;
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
        group.clear_preset_var1 = view["clear_preset_var1"].value_or(std::string());
        group.clear_preset_var2 = view["clear_preset_var2"].value_or(std::string());
        for (const std::string* expression : {&group.next_state, &group.clear, &group.preset})
            if (!expression->empty()) {
                try {
                    LogicExpression parsed(*expression);
                } catch (const Error& error) {
                    fail_at(path, line_of(*ff.node()), "ff group of " + cell.name + ": " + error.what());
                }
            }
        bool both = !group.clear.empty() && !group.preset.empty();
        for (const std::string* var : {&group.clear_preset_var1, &group.clear_preset_var2})
            if (both ? (*var != "H" && *var != "L") : !var->empty())
                fail_at(path, line_of(*ff.node()), both ? "a flop with clear and preset gives clear_preset_var1 and "
                                                          "clear_preset_var2 as H or L"
                                                        : "clear_preset_var1 and clear_preset_var2 need clear and preset");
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
        roles.preset = roles_view["preset"].value_or(std::string());
        roles.ties = levels_of(roles_view["ties"], path);
        check_input(cell, roles.clock, line, "clock");
        check_input(cell, roles.data, line, "data pin");
        if (!roles.clear.empty())
            check_input(cell, roles.clear, line, "clear pin");
        if (!roles.preset.empty())
            check_input(cell, roles.preset, line, "preset pin");
        if ((group.clear.empty() != roles.clear.empty()) || (group.preset.empty() != roles.preset.empty()))
            fail_at(path, line, "the clear and preset pins of [sequential] must match the ff group's clear and preset");
        if (!cell.pin(roles.clock).clock)
            fail_at(path, line, "clock " + roles.clock + " is not marked clock = true");
        for (const CellPin& pin : cell.pins)
            if (pin.direction == "input" && pin.name != roles.clock && pin.name != roles.data &&
                pin.name != roles.clear && pin.name != roles.preset && !roles.ties.count(pin.name))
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
                if (arc.type == "rising_edge") {
                    if (arc.related != cell.roles->clock)
                        fail_at(path, line_of(node), "a rising_edge arc starts at " + cell.roles->clock);
                } else {
                    // the asynchronous pin's forced bit moves the output down for a clear arc
                    int forced = -1;
                    if (arc.related == cell.roles->clear)
                        forced = 0;
                    else if (arc.related == cell.roles->preset)
                        forced = 1;
                    if (forced < 0)
                        fail_at(path, line_of(node), "a " + arc.type + " arc starts at a clear or preset pin");
                    bool falls = output_level(cell, arc.output, forced, false) == 0;
                    if (falls != (arc.type == "clear"))
                        fail_at(path, line_of(node), arc.related + " moves " + arc.output + (falls ? " down" : " up") +
                                                         ", so the arc's type is " + (falls ? "clear" : "preset"));
                }
            }
            if (auto when = view["when"]; when) {
                auto text = when.value<std::string>();
                if (!text || text->empty())
                    fail_at(path, line_of(node), "cell " + cell.name + " arc " + arc.related + " to " + arc.output +
                                                     ": when must be a Liberty expression");
                if (!arc.sequential())
                    fail_at(path, line_of(node), "cell " + cell.name + " arc " + arc.related + " to " + arc.output +
                                                     ": a combinational arc gives its side pins, not a when");
                arc.when = when_of(cell, arc, *text, line_of(node));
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
            int line = line_of(node);
            if (!cell.sequential())
                fail_at(path, line, "constraints need an ff group");
            bool data = constraint.type == "setup_rising" || constraint.type == "hold_rising";
            bool asynchronous = constraint.type == "recovery_rising" || constraint.type == "removal_rising";
            if (!data && !asynchronous)
                fail_at(path, line, "constraint type must be setup_rising, hold_rising, recovery_rising or removal_rising");
            if (constraint.related != cell.roles->clock)
                fail_at(path, line, constraint.type + " of " + constraint.pin + " is against the clock " + cell.roles->clock);
            auto free = free_inputs(cell);
            auto async_pins = cell.roles->asynchronous();
            if (asynchronous && std::find(async_pins.begin(), async_pins.end(), constraint.pin) == async_pins.end())
                fail_at(path, line, constraint.type + " constrains a clear or preset pin");
            if (!asynchronous && std::find(free.begin(), free.end(), constraint.pin) == free.end())
                fail_at(path, line, constraint.type + " constrains an input that is neither the clock nor a clear or preset pin");

            // the levels of the other free inputs in each case, by default their tie levels
            if (view["levels"] && view["cases"])
                fail_at(path, line, "a constraint gives levels or cases, not both");
            if (const toml::array* cases = view["cases"].as_array()) {
                for (const toml::node& entry : *cases)
                    constraint.cases.push_back(levels_of(toml::node_view<const toml::node>(&entry), path));
                if (constraint.cases.empty())
                    fail_at(path, line, "cases of a constraint must not be empty");
            } else if (view["cases"]) {
                fail_at(path, line, "cases must be a list of level tables");
            } else if (view["levels"]) {
                constraint.cases.push_back(levels_of(view["levels"], path));
            } else {
                std::map<std::string, int> levels;
                for (const std::string& pin : free)
                    if (pin != constraint.pin && pin != cell.roles->data && cell.roles->ties.count(pin))
                        levels[pin] = cell.roles->ties.at(pin);
                constraint.cases.push_back(levels);
            }
            // a recovery or removal drives the data pin itself, so its cases give the other free inputs
            const std::string& driven = asynchronous ? cell.roles->data : constraint.pin;
            for (const auto& levels : constraint.cases) {
                for (const std::string& pin : free)
                    if (pin != driven && !levels.count(pin))
                        fail_at(path, line, constraint.type + " of " + constraint.pin + " gives no level for input " + pin);
                for (const auto& [pin, level] : levels)
                    if (pin == driven || std::find(free.begin(), free.end(), pin) == free.end())
                        fail_at(path, line, constraint.type + " of " + constraint.pin + " gives a level for " + pin +
                                                ", which is the pin it drives, the clock or a clear or preset pin");
                if (asynchronous) {
                    // the clock edge must store the bit that the pin does not force
                    int kept = constraint.pin == cell.roles->clear ? 1 : 0;
                    std::map<std::string, int> stored = levels;
                    stored[driven] = kept;
                    if (next_state_of(cell, stored) != kept)
                        fail_at(path, line, constraint.type + " of " + constraint.pin + ": in one of its cases the data pin "
                                                                                          "cannot store " + std::to_string(kept));
                    continue;
                }
                std::map<std::string, int> low = levels, high = levels;
                low[constraint.pin] = 0;
                high[constraint.pin] = 1;
                if (next_state_of(cell, low) == next_state_of(cell, high))
                    fail_at(path, line, constraint.type + " of " + constraint.pin + ": in one of its cases the pin does not "
                                                                                      "change the stored bit");
            }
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
            auto async_pins = cell.roles->asynchronous();
            bool clock = pulse.pin == cell.roles->clock;
            bool asynchronous = std::find(async_pins.begin(), async_pins.end(), pulse.pin) != async_pins.end() &&
                                pulse.level == "low";
            if (!clock && !asynchronous)
                fail_at(path, line_of(node), "a pulse width is of the clock, or of a clear or preset pin held low");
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
