// Instance lines of kit cells and the template values that every deck of a corner shares.
#pragma once

#include "kit/kit.hpp"
#include "plan/cell.hpp"
#include "plan/plan.hpp"

#include <map>
#include <string>
#include <vector>

namespace headtail {

// The kit, corner and conditions that a deck is written for
struct DeckCorner {
    Kit kit;
    Corner corner;
    double vdd = 0;
    double temperature = 0;
};

// Template values that every deck shares: cell, corner, mos_section, netlist, temp and vdd.
std::map<std::string, std::string> deck_values(const DeckCorner& conditions, const std::string& cell);

// Instance line NAME of a kit cell with the given pins and its supplies (vdd, vss), its ports in the
// order of the kit's SPICE; a port without a node fails, naming the deck.
std::string cell_instance(const Kit& kit, const std::string& name, const std::string& cell,
                          const std::map<std::string, std::string>& pins, const std::string& deck);

// Instance line of the cell under test, its ports in the kit's order mapped to deck nodes.
std::string dut_instance(const CellDescription& cell, const std::vector<std::string>& ports,
                         const std::map<std::string, std::string>& nodes);

}  // namespace headtail
