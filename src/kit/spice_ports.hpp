// Port order of a cell from the kit's stdcell SPICE netlist.
#pragma once

#include <string>
#include <vector>

namespace headtail {

std::vector<std::string> read_subckt_ports(const std::string& path, const std::string& cell);
std::vector<std::string> parse_subckt_ports(const std::string& text, const std::string& path, const std::string& cell);

}  // namespace headtail
