#include "characterize/cell.hpp"

#include "kit/error.hpp"

#include <set>
#include <toml++/toml.hpp>

namespace headtail {

const CellPin& CellDescription::pin(const std::string& pin_name) const
{
    for (const CellPin& candidate : pins)
        if (candidate.name == pin_name)
            return candidate;
    fail_at(path, 0, "cell " + name + " has no pin " + pin_name);
}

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

    std::set<std::string> names;
    if (const toml::array* pins = root["pin"].as_array())
        for (const toml::node& node : *pins) {
            const toml::table* pin_table = node.as_table();
            if (pin_table == nullptr)
                fail_at(path, static_cast<int>(node.source().begin.line), "pin must be a table");
            toml::node_view<const toml::node> view(pin_table);
            CellPin pin;
            pin.name = text_of(view["name"], path, "pin name");
            pin.direction = text_of(view["direction"], path, "direction of pin " + pin.name);
            if (pin.direction != "input" && pin.direction != "output")
                fail_at(path, static_cast<int>(node.source().begin.line), "direction of pin " + pin.name + " must be input or output");
            if (pin.direction == "output")
                pin.function = text_of(view["function"], path, "function of output " + pin.name);
            if (!names.insert(pin.name).second)
                fail_at(path, static_cast<int>(node.source().begin.line), "pin " + pin.name + " is described twice");
            cell.pins.push_back(pin);
        }
    if (cell.pins.empty())
        fail_at(path, 0, "cell " + cell.name + " has no pins");

    if (const toml::array* arcs = root["arc"].as_array())
        for (const toml::node& node : *arcs) {
            toml::node_view<const toml::node> view(node.as_table());
            CellArc arc;
            arc.related = text_of(view["related"], path, "arc related pin");
            arc.output = text_of(view["output"], path, "arc output");
            arc.sense = text_of(view["sense"], path, "arc sense");
            if (arc.sense != "positive_unate" && arc.sense != "negative_unate")
                fail_at(path, static_cast<int>(node.source().begin.line), "arc sense must be positive_unate or negative_unate");
            if (cell.pin(arc.related).direction != "input" || cell.pin(arc.output).direction != "output")
                fail_at(path, static_cast<int>(node.source().begin.line), "an arc runs from an input to an output");
            arc.side = levels_of(view["side"], path);
            cell.arcs.push_back(arc);
        }
    if (cell.arcs.empty())
        fail_at(path, 0, "cell " + cell.name + " has no arcs");

    if (const toml::array* states = root["leakage"].as_array())
        for (const toml::node& node : *states) {
            toml::node_view<const toml::node> view(node.as_table());
            LeakageState state;
            state.when = text_of(view["when"], path, "leakage when");
            state.levels = levels_of(view["levels"], path);
            for (const CellPin& pin : cell.pins)
                if (pin.direction == "input" && !state.levels.count(pin.name))
                    fail_at(path, static_cast<int>(node.source().begin.line),
                            "leakage state " + state.when + " gives no level for input " + pin.name);
            cell.leakage.push_back(state);
        }
    if (cell.leakage.empty())
        fail_at(path, 0, "cell " + cell.name + " has no leakage states");
    return cell;
}

}  // namespace headtail
