// Cell sizes from the cell LEF and routing-layer R and C from the technology LEF.
#pragma once

#include <string>

namespace headtail {

struct CellSize {
    double width_um = 0;
    double height_um = 0;
    double area_um2() const { return width_um * height_um; }
};

struct RoutingLayer {
    std::string name;
    double width_um = 0;          // WIDTH, the minimum width
    double rpersq_ohm = 0;        // RESISTANCE RPERSQ
    double cpersqdist_pf = 0;     // CAPACITANCE CPERSQDIST, pF per um^2
    double edge_pf_per_um = 0;    // EDGECAPACITANCE, pF per um
};

CellSize read_cell_size(const std::string& path, const std::string& cell);
CellSize parse_cell_size(const std::string& text, const std::string& path, const std::string& cell);
RoutingLayer read_routing_layer(const std::string& path, const std::string& layer);
RoutingLayer parse_routing_layer(const std::string& text, const std::string& path, const std::string& layer);

}  // namespace headtail
