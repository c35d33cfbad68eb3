#include "spice/instance.hpp"

#include "kit/error.hpp"
#include "kit/spice_ports.hpp"
#include "spice/deck.hpp"

namespace headtail {

std::map<std::string, std::string> deck_values(const DeckCorner& conditions, const std::string& cell)
{
    return {
        {"cell", cell},
        {"corner", conditions.corner.name},
        {"mos_section", conditions.corner.mos_section},
        {"netlist", conditions.kit.stdcell_spice()},
        {"temp", spice_number(conditions.temperature)},
        {"vdd", spice_number(conditions.vdd)},
    };
}

std::string cell_instance(const Kit& kit, const std::string& name, const std::string& cell,
                          const std::map<std::string, std::string>& pins, const std::string& deck)
{
    std::map<std::string, std::string> nodes = pins;
    nodes["VDD"] = "vdd";
    nodes["VSS"] = "vss";
    std::string line = name;
    for (const std::string& port : read_subckt_ports(kit.stdcell_spice(), cell)) {
        auto node = nodes.find(port);
        if (node == nodes.end())
            fail("port " + port + " of " + cell + " has no node in " + deck);
        line += " " + node->second;
    }
    return line + " " + cell;
}

std::string dut_instance(const CellDescription& cell, const std::vector<std::string>& ports,
                         const std::map<std::string, std::string>& nodes)
{
    std::string line = "xdut";
    for (const std::string& port : ports) {
        auto node = nodes.find(port);
        if (node == nodes.end())
            fail("port " + port + " of " + cell.name + " in the kit's SPICE is not in " + cell.path);
        line += " " + node->second;
    }
    return line + " " + cell.name;
}

}  // namespace headtail
