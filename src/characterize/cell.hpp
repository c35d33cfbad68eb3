// Cell descriptions under cells/: pins, functions, arcs and leakage states.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace headtail {

struct CellPin {
    std::string name;
    std::string direction;   // input or output
    std::string function;    // outputs only, Liberty syntax
};

struct CellArc {
    std::string related;                 // the switching input
    std::string output;
    std::string sense;                   // positive_unate or negative_unate
    std::map<std::string, int> side;     // other inputs held at 0 or 1
};

struct LeakageState {
    std::string when;                    // Liberty when
    std::map<std::string, int> levels;   // input levels of the state
};

struct CellDescription {
    std::string path;
    std::string name;
    std::string power = "VDD";
    std::string ground = "VSS";
    std::vector<CellPin> pins;
    std::vector<CellArc> arcs;
    std::vector<LeakageState> leakage;

    const CellPin& pin(const std::string& name) const;
};

CellDescription read_cell(const std::string& path);

}  // namespace headtail
