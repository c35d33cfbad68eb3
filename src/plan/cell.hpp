// A cell as its description under cells/ gives it: pins, functions, arcs, constraints and leakage states.
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace headtail {

struct CellPin {
    std::string name;
    std::string direction;   // input or output
    std::string function;    // outputs only, Liberty syntax
    bool clock = false;
};

struct CellArc {
    std::string related;                 // the switching input
    std::string output;
    std::string sense;                   // positive_unate, negative_unate, or non_unate for an edge arc
    std::string type = "combinational";  // combinational, rising_edge, clear or preset
    std::map<std::string, int> side;     // other inputs held at 0 or 1 (combinational arcs)
    std::string when;                    // Liberty when of a sequential arc; its side states must meet it
    bool sequential() const { return type != "combinational"; }
};

// Liberty ff group
struct FlopGroup {
    std::string state, state_inverted;   // IQ, IQN
    std::string clocked_on;
    std::string next_state;
    std::string clear;                   // empty when the flop has none
    std::string preset;
    std::string clear_preset_var1;       // IQ and IQN while clear and preset are both active (H or L)
    std::string clear_preset_var2;
};

// Roles of the pins in the stimulus of a sequential deck. Asynchronous pins (clear, preset) are
// active low, and every other input is tied to the level in ties, which paths use too.
struct SequentialRoles {
    std::string clock, data, clear, preset;
    std::map<std::string, int> ties;
    std::vector<std::string> asynchronous() const;
};

// setup_rising, hold_rising, recovery_rising or removal_rising of pin against related. A setup or
// hold is measured in each case, a level for every input that is neither the pin, the clock nor
// an asynchronous pin, and the table takes the largest; a recovery or removal has one empty case.
struct CellConstraint {
    std::string type;
    std::string pin;
    std::string related;
    std::vector<std::map<std::string, int>> cases;
};

// min_pulse_width of pin at level high or low
struct CellPulse {
    std::string pin;
    std::string level;
};

struct LeakageState {
    std::string when;                    // Liberty when
    std::map<std::string, int> levels;   // input levels of the state
    std::optional<int> stored;           // stored bit of a sequential cell
};

// A state in which an input is toggled for its pin capacitance and the energy of its edges.
struct CapacitanceState {
    std::string pin;
    std::map<std::string, int> levels;   // the other inputs
    std::optional<int> stored;
};

struct CellDescription {
    std::string path;
    std::string name;
    std::string power = "VDD";
    std::string ground = "VSS";
    std::vector<CellPin> pins;
    std::vector<CellArc> arcs;
    std::vector<LeakageState> leakage;
    std::optional<FlopGroup> ff;
    std::optional<SequentialRoles> roles;
    std::vector<CellConstraint> constraints;
    std::vector<CellPulse> pulses;
    std::vector<CapacitanceState> capacitance;

    const CellPin& pin(const std::string& name) const;
    bool sequential() const { return ff.has_value(); }
};

// The pins a path or a driver shape deck uses on a flop, from its cell description
struct FlopPins {
    std::string clock = "CLK";
    std::string data = "D";
    std::string output = "Q";                // the pin whose function is the stored state
    std::string inverted_output = "Q_N";     // empty when the flop has none
    std::vector<std::string> tie_high;       // active-low asynchronous pins, held inactive
    std::vector<std::string> tie_low;
};

FlopPins flop_pins(const CellDescription& cell);

// Inputs of a flop that are neither its clock nor an asynchronous pin, in pin order
std::vector<std::string> free_inputs(const CellDescription& cell);
// The bit that a clock edge stores under levels of the free inputs
int next_state_of(const CellDescription& cell, const std::map<std::string, int>& levels);
// The stored bit that active asynchronous pins force under levels that give every asynchronous pin,
// or -1 where none is active
int forced_state(const CellDescription& cell, const std::map<std::string, int>& levels);
// Pin levels as text, for example "D=0 SCE=1"
std::string levels_text(const std::map<std::string, int>& levels);
// Level of an output for a stored bit, and where clear and preset are both active, for the ff group's
// clear_preset_var1 and clear_preset_var2
int output_level(const CellDescription& cell, const std::string& output, int stored, bool both_active);

}  // namespace headtail
