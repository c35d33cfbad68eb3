#include "plan/cell.hpp"

#include "kit/error.hpp"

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
    if (!cell.roles->clear.empty())
        pins.tie_high.push_back(cell.roles->clear);
    for (const auto& [pin, level] : cell.roles->ties)
        (level ? pins.tie_high : pins.tie_low).push_back(pin);
    return pins;
}

}  // namespace headtail
