#include "plan/cell.hpp"

#include "kit/error.hpp"
#include "plan/logic.hpp"

#include <algorithm>

namespace headtail {

const CellPin& CellDescription::pin(const std::string& pin_name) const
{
    for (const CellPin& candidate : pins)
        if (candidate.name == pin_name)
            return candidate;
    fail_at(path, 0, "cell " + name + " has no pin " + pin_name);
}

FlopPins flop_pins(const CellDescription& cell)
{
    if (!cell.ff || !cell.roles)
        fail(cell.name + " is no flop with stimulus roles, so it cannot launch or capture a path");
    FlopPins pins;
    pins.clock = cell.roles->clock;
    pins.data = cell.roles->data;
    pins.output.clear();
    pins.inverted_output.clear();
    for (const CellPin& pin : cell.pins) {
        if (pin.direction != "output")
            continue;
        if (pin.function == cell.ff->state)
            pins.output = pin.name;
        else if (pin.function == cell.ff->state_inverted)
            pins.inverted_output = pin.name;
    }
    if (pins.output.empty())
        fail(cell.name + " has no output whose function is its state " + cell.ff->state);
    for (const std::string& pin : cell.roles->asynchronous())
        pins.tie_high.push_back(pin);
    for (const auto& [pin, level] : cell.roles->ties)
        (level ? pins.tie_high : pins.tie_low).push_back(pin);
    return pins;
}

std::vector<std::string> SequentialRoles::asynchronous() const
{
    std::vector<std::string> pins;
    for (const std::string* pin : {&clear, &preset})
        if (!pin->empty())
            pins.push_back(*pin);
    return pins;
}

std::vector<std::string> free_inputs(const CellDescription& cell)
{
    if (!cell.roles)
        fail_at(cell.path, 0, cell.name + " has no sequential pin roles");
    auto asynchronous = cell.roles->asynchronous();
    std::vector<std::string> inputs;
    for (const CellPin& pin : cell.pins)
        if (pin.direction == "input" && pin.name != cell.roles->clock &&
            std::find(asynchronous.begin(), asynchronous.end(), pin.name) == asynchronous.end())
            inputs.push_back(pin.name);
    return inputs;
}

int next_state_of(const CellDescription& cell, const std::map<std::string, int>& levels)
{
    if (!cell.ff)
        fail_at(cell.path, 0, cell.name + " has no ff group");
    try {
        return LogicExpression(cell.ff->next_state).evaluate(levels);
    } catch (const Error& error) {
        fail_at(cell.path, 0, cell.name + " next_state: " + error.what());
    }
}

int forced_state(const CellDescription& cell, const std::map<std::string, int>& levels)
{
    if (!cell.ff || !cell.roles)
        fail_at(cell.path, 0, cell.name + " has no ff group");
    auto active = [&](const std::string& expression) {
        if (expression.empty())
            return false;
        try {
            return LogicExpression(expression).evaluate(levels) == 1;
        } catch (const Error& error) {
            fail_at(cell.path, 0, cell.name + " ff group: " + error.what());
        }
    };
    bool clear = active(cell.ff->clear), preset = active(cell.ff->preset);
    if (clear && preset) {
        const std::string& var1 = cell.ff->clear_preset_var1;
        if (var1 != "H" && var1 != "L")
            fail_at(cell.path, 0, cell.name + ": clear and preset are both active, and clear_preset_var1 is not H or L");
        return var1 == "H" ? 1 : 0;
    }
    return clear ? 0 : (preset ? 1 : -1);
}

std::string levels_text(const std::map<std::string, int>& levels)
{
    std::string text;
    for (const auto& [pin, level] : levels)
        text += (text.empty() ? "" : " ") + pin + "=" + std::to_string(level);
    return text;
}

int output_level(const CellDescription& cell, const std::string& output, int stored, bool both_active)
{
    const std::string& function = cell.pin(output).function;
    if (!cell.ff)
        fail_at(cell.path, 0, cell.name + " has no ff group");
    bool inverted = function == cell.ff->state_inverted;
    if (!inverted && function != cell.ff->state)
        fail_at(cell.path, 0, "output " + output + " of " + cell.name + " is neither " + cell.ff->state + " nor " +
                                  cell.ff->state_inverted);
    if (both_active) {
        const std::string& var = inverted ? cell.ff->clear_preset_var2 : cell.ff->clear_preset_var1;
        if (var != "H" && var != "L")
            fail_at(cell.path, 0, cell.name + ": clear_preset_var of " + output + " is not H or L");
        return var == "H" ? 1 : 0;
    }
    return inverted ? 1 - stored : stored;
}

}  // namespace headtail
