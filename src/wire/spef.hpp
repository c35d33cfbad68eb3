// SPEF of the stage nets, each wire written as its ladder of pi segments.
#pragma once

#include "stage/stage.hpp"

#include <string>
#include <vector>

namespace headtail {

// IEEE 1481-1998 text with one *D_NET per stage, capacitance in fF and resistance in ohms.
std::string spef_text(const std::string& design, const std::vector<Stage>& stages);

}  // namespace headtail
