// Wire families: resistance and capacitance per length of a routing layer, from the technology LEF.
#pragma once

#include <string>
#include <vector>

namespace headtail {

struct WireFamily {
    std::string name;
    std::string layer;
    double width_um = 0;
    double ratio = 1;              // capacitance divided by it, resistance multiplied by it
    double r_per_um = 0;           // ohm
    double c_per_um = 0;           // farad
};

// families.toml names layer, width and ratio; R and C come from the technology LEF.
std::vector<WireFamily> read_families(const std::string& path, const std::string& tech_lef);

}  // namespace headtail
