#include "wire/spef.hpp"

#include "kit/error.hpp"

#include <cstdio>
#include <set>

namespace headtail {

namespace {

constexpr double femtofarads = 1e15;

std::string number(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

std::string pin_text(const InstancePin& pin)
{
    return pin.instance + ":" + pin.pin;
}

void check_net(const WireNet& net)
{
    if (net.name.empty())
        fail("a SPEF net needs a name");
    for (const InstancePin* pin : {&net.driver, &net.receiver})
        if (pin->instance.empty() || pin->pin.empty())
            fail("net " + net.name + ": the driver and receiver need an instance and a pin name");
    const Ladder& wire = net.ladder;
    if (!(wire.resistance > 0) || !(wire.capacitance > 0) || wire.segments < 1)
        fail("net " + net.name + ": the wire needs a positive resistance, capacitance and segment count");
}

std::string net_text(const WireNet& net)
{
    const Ladder& wire = net.ladder;
    int segments = wire.segments;
    std::string driver_pin = pin_text(net.driver);
    std::string receiver_pin = pin_text(net.receiver);

    // Ladder nodes from the driver pin to the receiver pin
    std::vector<std::string> nodes{driver_pin};
    for (int k = 1; k < segments; ++k)
        nodes.push_back(net.name + ":" + std::to_string(k));
    nodes.push_back(receiver_pin);

    std::string out = "*D_NET " + net.name + " " + number(wire.capacitance * femtofarads) + "\n";
    out += "*CONN\n";
    out += "*I " + driver_pin + " O\n";
    out += "*I " + receiver_pin + " I\n";

    // Half a segment's capacitance at either end, a whole one inside
    out += "*CAP\n";
    std::string end_cap = number(wire.segment_capacitance() / 2 * femtofarads);
    std::string inner_cap = number(wire.segment_capacitance() * femtofarads);
    for (int k = 0; k <= segments; ++k) {
        bool end = k == 0 || k == segments;
        out += std::to_string(k + 1) + " " + nodes[k] + " " + (end ? end_cap : inner_cap) + "\n";
    }

    // Segment resistors in order along the wire
    out += "*RES\n";
    std::string segment_ohms = number(wire.segment_resistance());
    for (int k = 0; k < segments; ++k)
        out += std::to_string(k + 1) + " " + nodes[k] + " " + nodes[k + 1] + " " + segment_ohms + "\n";
    out += "*END\n";
    return out;
}

}  // namespace

std::string spef_text(const std::string& design, const std::vector<WireNet>& nets)
{
    if (nets.empty())
        fail("no nets to write to the SPEF of " + design);
    std::set<std::string> names;
    for (const WireNet& net : nets) {
        check_net(net);
        if (!names.insert(net.name).second)
            fail("net " + net.name + " appears twice in the SPEF of " + design);
    }

    // OpenSTA 3.1.0 stops with a syntax error when any header line is missing, the unused *L_UNIT included.
    std::string out = "*SPEF \"IEEE 1481-1998\"\n"
                      "*DESIGN \"" + design + "\"\n"
                      "*DATE \"\"\n"
                      "*VENDOR \"headtail-paths\"\n"
                      "*PROGRAM \"headtail\"\n"
                      "*VERSION \"1\"\n"
                      "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n"
                      "*DIVIDER /\n"
                      "*DELIMITER :\n"
                      "*BUS_DELIMITER [ ]\n"
                      "*T_UNIT 1 NS\n"
                      "*C_UNIT 1 FF\n"
                      "*R_UNIT 1 OHM\n"
                      "*L_UNIT 1 HENRY\n";
    for (const WireNet& net : nets)
        out += "\n" + net_text(net);
    return out;
}

}  // namespace headtail
