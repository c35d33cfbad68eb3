// Setup, hold, recovery, removal and minimum pulse width of a flop, each found by bisection inside
// one ngspice deck per sweep. Every transient begins from a state set by a priming clock edge or by
// the clear pin, and every trial is judged in the deck from the output's levels and extremes before
// any crossing is measured. The C++ side reads the verdict lines strictly, judges every trial again
// from its printed figures, and checks the tables at unseen points against a fresh bisection.
#pragma once

#include "characterize/cell.hpp"
#include "characterize/combinational.hpp"
#include "liberty/table.hpp"
#include "report/bounds.hpp"
#include "spice/runner.hpp"

#include <ostream>
#include <string>
#include <utility>
#include <vector>

namespace headtail {

enum class SweepKind { setup, hold, recovery, removal, clock_high, clock_low, clear_low };

// The rule a trial is held to.
struct Criterion {
    double vold = 0;               // output level before the edge under test
    double vnew = 0;               // level it must end at
    double vband = 0;              // 10% of VDD
    bool timed = true;             // clock-to-Q at most limit times the reference's
    bool use_extreme = false;      // output stays within vband of vnew over the window
    bool settled_window = false;   // window from limit times the reference's settling, else from the edge
    double limit = 1.1;
};

// What the C++ side expects of one bisection deck.
struct BisectionPlan {
    std::vector<double> lows;      // low end of the bracket of each point
    double width = 0;
    int iterations = 0;
    double reference_x = 0;
    Criterion criterion;
};

struct Trial {
    int n = 0;                     // 0 reference, 1 pass end, 2 fail end, then the halvings
    double x = 0, qpre = 0, qend = 0, qext = 0;
    bool timed = false;            // crossings were measured
    double delay = 0, settle = 0;
    bool pass = false;
};

struct BisectionPoint {
    std::vector<Trial> trials;
    double answer = 0;             // the last passing x
    double failing = 0;            // the last failing x, the fail end when no halving failed
};

// Reads and checks the "HC" lines of a bisection deck; anything short of a complete, consistent
// bisection of every point fails with the source named.
std::vector<BisectionPoint> read_bisection(const std::string& lines, const BisectionPlan& plan,
                                           const std::string& source);

struct ConstraintSweep {
    SweepKind kind = SweepKind::setup;
    std::string pin;               // constrained or pulsed pin
    std::string related;           // the clock
    bool rise = true;              // edge of the constrained pin, or of the output for a clock pulse
    std::string name() const;      // for example setup_rising D rise
};

// The sweeps that the cell's constraints and pulses need, from its pin roles.
std::vector<ConstraintSweep> constraint_sweeps(const CellDescription& cell);

// Constraint tables use the first and the three last values of the first slew index.
std::vector<double> constraint_slews(const std::vector<double>& slew_index);

Criterion criterion_of(const ConstraintSweep& sweep, double vdd);
double reference_x(SweepKind kind);
double bracket_width();
double bracket_low(SweepKind kind, double constrained_slew, double clock_slew);
int bisection_iterations();

// The shared control text of decks/bisection.inc with the deck's own parts filled in.
struct BisectionParts {
    std::string declarations, point, transient, extreme, crossings;
};
std::string bisection_control(const std::string& decks, const BisectionPlan& plan,
                              const std::vector<std::pair<double, double>>& slews, const BisectionParts& parts);

// Deck of decks/constraint.sp for the given (constrained slew, clock slew) points of one sweep.
std::string constraint_deck(const CharacterizeSetup& setup, const CellDescription& cell, const ConstraintSweep& sweep,
                            const std::vector<std::pair<double, double>>& points);
BisectionPlan constraint_plan(const CharacterizeSetup& setup, const ConstraintSweep& sweep,
                              const std::vector<std::pair<double, double>>& points);

// Largest width of each slew over the data cases of a pulse.
std::vector<double> widest(const std::vector<std::vector<double>>& cases);

// The interpolated table against fresh values at unseen points.
struct UnseenPoint {
    double x = 0, y = 0;           // constrained slew, clock slew
    double fresh = 0;
};
Worst unseen_worst(const Table2D& table, const std::vector<UnseenPoint>& points, const Bound& bound,
                   const std::string& what);
Worst unseen_worst_1d(const std::vector<double>& slews, const std::vector<double>& widths,
                      const std::vector<UnseenPoint>& points, const Bound& bound, const std::string& what);

ConstraintModels characterize_constraints(const CharacterizeSetup& setup, const CellDescription& cell,
                                          SpiceRunner& runner, std::ostream& log);

}  // namespace headtail
