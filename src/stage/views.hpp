// Verilog and SDC of a stage list, the views OpenSTA reads beside the SPEF of its wires.
#pragma once

#include "stage/stage.hpp"

#include <string>
#include <vector>

namespace headtail {

// Refuses an empty list, a stage name that is not a Verilog identifier and a repeated name.
void check_stage_names(const std::vector<Stage>& stages);

// One module holding every stage: in_NAME -> driver A, w_NAME -> receiver A, receiver X -> out_NAME.
std::string stage_verilog(const std::string& module, const std::vector<Stage>& stages);

// set_input_transition of every input port; time_scale is seconds per library time unit.
std::string stage_sdc(const std::vector<Stage>& stages, double time_scale);

}  // namespace headtail
