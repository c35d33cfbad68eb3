#include "model/cell.hpp"

#include "kit/error.hpp"

namespace headtail {

const CellPin& CellDescription::pin(const std::string& pin_name) const
{
    for (const CellPin& candidate : pins)
        if (candidate.name == pin_name)
            return candidate;
    fail_at(path, 0, "cell " + name + " has no pin " + pin_name);
}

}  // namespace headtail
