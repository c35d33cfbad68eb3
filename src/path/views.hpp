// Verilog, SDC and SPEF nets of a path list, the views OpenSTA reads to time the paths.
#pragma once

#include "path/path.hpp"
#include "wire/spef.hpp"

#include <string>
#include <vector>

namespace headtail {

// Refuses an empty list, a path name that is not a Verilog identifier and a repeated name.
void check_path_names(const std::vector<Path>& paths);

// One module holding every path. Port clk feeds every flop's clock pin, in_NAME the launch D,
// q_NAME runs from the launch output to the driver input and w_NAME from the driver output to the
// capture D. Tied pins take 1'b1 or 1'b0, and the other outputs are left unconnected.
std::string path_verilog(const std::string& module, const std::vector<Path>& paths);

// Clock clk with its period and slew, and a zero input delay on every launch D port. clock_slew and
// clock_period are in seconds, time_scale in seconds per library time unit.
std::string path_sdc(const std::vector<Path>& paths, double clock_slew, double clock_period, double time_scale);

// The wires of the wired paths, in list order; twins have none.
std::vector<WireNet> path_nets(const std::vector<Path>& paths);

}  // namespace headtail
