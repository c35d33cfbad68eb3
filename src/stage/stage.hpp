// Wire stages: a driver, a wire and a receiver pin, with a straight ramp at the driver's input.
// The same stage list gives the Verilog, SDC and SPEF that OpenSTA reads and the ngspice decks.
#pragma once

#include "path/plan.hpp"
#include "wire/ladder.hpp"
#include "wire/spef.hpp"

#include <map>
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
    double input_slew = 0;       // seconds, 20% to 80% of the ramp at the driver's input

    // instance, net and port names in the views
    std::string driver_instance() const { return "d_" + name; }
    std::string receiver_instance() const { return "r_" + name; }
    std::string net() const { return "w_" + name; }
    std::string input_port() const { return "in_" + name; }
    std::string output_port() const { return "out_" + name; }
};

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

}  // namespace headtail
