// A wire of one family and length as a ladder of equal pi segments, the one net model that both
// the SPEF writer and the ngspice decks are written from.
#pragma once

#include "wire/family.hpp"

#include <string>

namespace headtail {

struct Ladder {
    std::string family;
    double length_um = 0;
    int segments = 50;
    double resistance = 0;    // ohms, whole wire
    double capacitance = 0;   // farads, whole wire
    // each segment is a series resistor with half its capacitance to ground at either end
    double segment_resistance() const { return resistance / segments; }
    double segment_capacitance() const { return capacitance / segments; }
};

Ladder ladder_of(const WireFamily& family, double length_um, int segments = 50);

}  // namespace headtail
