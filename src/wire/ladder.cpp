#include "wire/ladder.hpp"

#include "kit/error.hpp"

namespace headtail {

Ladder ladder_of(const WireFamily& family, double length_um, int segments)
{
    if (!(length_um > 0) || segments < 1)
        fail("a wire of family " + family.name + " needs a positive length and at least one segment");
    Ladder ladder;
    ladder.family = family.name;
    ladder.length_um = length_um;
    ladder.segments = segments;
    ladder.resistance = family.r_per_um * length_um;
    ladder.capacitance = family.c_per_um * length_um;
    return ladder;
}

}  // namespace headtail
