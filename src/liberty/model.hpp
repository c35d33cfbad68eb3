// What characterisation finds for a cell and the Liberty writer prints: tables, checks and misses.
#pragma once

#include "liberty/current.hpp"
#include "liberty/table.hpp"
#include "plan/cell.hpp"
#include "report/bounds.hpp"

#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

namespace headtail {

struct ConstraintTable {
    CellConstraint constraint;
    std::string edge;              // rise_constraint or fall_constraint, by the constrained pin's edge
    Table2D table;                 // index_1 constrained-pin slew, index_2 clock slew, seconds
    Worst unseen;
};

struct PulseTable {
    CellPulse pulse;
    std::string edge;              // rise_constraint for a high pulse, fall_constraint for a low one
    std::vector<double> slews, widths;
    Worst unseen;
};

struct ConstraintModels {
    std::vector<ConstraintTable> tables;
    std::vector<PulseTable> pulses;
    long transients_started = 0;
    long transients_cached = 0;
    std::vector<std::string> misses;   // unseen points that miss the bound
    std::vector<std::string> errors;   // decks or points that failed
    bool written() const { return misses.empty() && errors.empty(); }
};

// Input pin figures: capacitance by edge between the slew thresholds, and the internal energy of an
// edge that moves no output.
struct InputPinModel {
    double capacitance_rise = 0, capacitance_fall = 0;
    double energy_rise = 0, energy_fall = 0;
    bool has_energy = false;
    // receiver model against input slew, empty where none is measured
    std::vector<double> receiver_slews;
    std::vector<double> receiver_1_rise, receiver_2_rise, receiver_1_fall, receiver_2_fall;
};

// Worst figures of the CCS vectors of an arc against their own checks.
struct CurrentCheck {
    double charge_error = 0;    // fraction of the load's charge
    double delay_error = 0;     // rebuilt output against the NLDM table at the same point
    double slew_error = 0;
    std::string charge_at, delay_at, slew_at;
};

struct TableCheck {
    std::string table;   // cell_rise, cell_fall, rise_transition, fall_transition
    Worst worst;
};

struct ArcModel {
    CellArc arc;
    Table2D cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power;
    double capacitance_rise = 0, capacitance_fall = 0;
    std::vector<std::string> tables;    // the timing tables the arc has, for example cell_fall
    std::vector<TableCheck> unseen;     // final check at the 0.71 points
    double step_difference = 0;         // largest change of a delay or slew at the fine step
    int refinements = 0;
    bool shaped_input = false;          // the related pin was driven by the input edge shape, not a ramp
    // CCS driver vectors on the finished grid, slew-major, empty where the arc has none
    std::vector<CurrentVector> current_rise, current_fall;
    CurrentCheck current_check;
};

struct CellModel {
    CellDescription description;
    double area_um2 = 0;
    std::vector<ArcModel> arcs;
    std::map<std::string, InputPinModel> inputs;
    std::vector<std::pair<std::string, double>> leakage;   // when, watts
    std::shared_ptr<const ConstraintModels> constraints;   // sequential cells
    std::vector<std::string> misses;                        // a cell with misses is left out
    std::string error;                                      // a simulation that failed
    bool written() const { return misses.empty() && error.empty(); }
};

}  // namespace headtail
