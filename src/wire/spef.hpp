// SPEF of wire nets, each written as its ladder of pi segments from the driver pin to the receiver pin.
#pragma once

#include "wire/ladder.hpp"

#include <string>
#include <vector>

namespace headtail {

// A pin of an instance, written instance:pin in SPEF
struct InstancePin {
    std::string instance;
    std::string pin;
};

// One routed net: the driver pin at the near end of the ladder and the receiver pin at its far end.
// A ladder has one far end, so a net has one receiver pin.
struct WireNet {
    std::string name;
    InstancePin driver;
    InstancePin receiver;
    Ladder ladder;
};

// IEEE 1481-1998 text with one *D_NET per net, capacitance in fF and resistance in ohms. Refuses an
// empty list, a repeated net name, an empty name or pin, and a ladder without positive R, C and segments.
std::string spef_text(const std::string& design, const std::vector<WireNet>& nets);

}  // namespace headtail
