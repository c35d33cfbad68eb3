// Wire stages: a driver, a wire and a receiver pin, with the input edge of the combinational sweeps
// at the driver's input, stretched to the stage's input slew. The same stage list gives the
// Verilog, SDC and SPEF that OpenSTA reads and the ngspice decks.
#pragma once

#include "plan/plan.hpp"
#include "wire/ladder.hpp"
#include "wire/spef.hpp"

#include <map>
#include <set>
#include <string>
#include <vector>

namespace headtail {

struct Stage {
    std::string name;            // identifier-safe, for example buf_8_metal5_1000um_30ps
    std::string driver;          // cell, for example sg13g2_buf_8
    std::string driver_input = "A", driver_output = "X";
    std::string receiver = "sg13g2_buf_4";
    std::string receiver_pin = "A", receiver_output = "X";
    // further receiver pins and their deck nodes, for a receiver such as a flop's D pin whose
    // clock and clear must be held (vdd, vss or a node of its own)
    std::map<std::string, std::string> receiver_ties;
    Ladder wire;
    double input_slew = 0;       // seconds, 20% to 80% of the edge at the driver's input

    // instance, net and port names in the views
    std::string driver_instance() const { return "d_" + name; }
    std::string receiver_instance() const { return "r_" + name; }
    std::string net() const { return "w_" + name; }
    std::string input_port() const { return "in_" + name; }
    std::string output_port() const { return "out_" + name; }

    // pending-list key of its driver, family and length, for example stage:sg13g2_buf_4/metal5/1000um
    std::string key() const;
};

// Regular expression of a stage key
extern const char* const stage_key_pattern;

std::string stage_key(const std::string& driver, const std::string& family, double length_um);

// The figures of one edge of a stage, in seconds; the edge is that of the driver's output. The stage
// delay and the receiver slew are what the next stage sees; the other three split the stage at the
// driver output.
struct StageFigures {
    double driver_delay = 0;     // driver input to driver output, delay thresholds
    double driver_slew = 0;      // at the driver output
    double net_delay = 0;        // driver output to receiver pin
    double receiver_slew = 0;    // at the receiver pin
    double stage_delay = 0;      // driver input to receiver pin
};

struct StageTiming {
    std::string stage;
    StageFigures rise, fall;
};

// The stage's wire as a SPEF net, from the driver output to the receiver pin
WireNet stage_net(const Stage& stage);

// Every driver of the plan into every family at every length and input slew, driver by driver.
std::vector<Stage> plan_stages(const StagePlan& plan, const std::vector<WireFamily>& families);

// Stages whose driver and receiver the written Liberty holds. Each stage left out stands under the
// presence row (library:liberty:CELL/CORNER/present) of its missing cell, which the pending list
// must hold, and is not timed.
struct StageSelection {
    std::vector<Stage> kept;
    std::vector<std::string> dropped;             // one line for each key left out
    std::map<std::string, std::string> left_out;  // key -> why, where no stage of the key is kept
    std::vector<std::string> missing_rows;        // presence rows of missing cells that pending_keys lacks
};

StageSelection select_stages(const std::vector<Stage>& stages, const std::set<std::string>& liberty_cells,
                             const std::string& corner, const std::set<std::string>& pending_keys);

}  // namespace headtail
