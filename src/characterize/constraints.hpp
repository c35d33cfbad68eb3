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

#include <map>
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

// Points whose answers predict a point's own: the answer of along, moved by across less corner
// where those are given. -1 stands for none.
struct Neighbours {
    int along = -1;
    int across = -1;
    int corner = -1;
};

// A table's points in row-major order: each point is predicted from the one before it in its row,
// moved by the change that the row before shows over the same step; the first point of a row from
// the first point of the row before.
std::vector<Neighbours> table_neighbours(size_t rows, size_t columns);
// A list of points, each predicted from the one before it.
std::vector<Neighbours> chain_neighbours(size_t points);

// What the C++ side expects of one bisection deck. Each point searches its window, from its low
// end to width above it; the first point of a deck (and every point without neighbours) starts from
// the whole window, every other from a bracket of twice half around its neighbours' prediction.
struct BisectionPlan {
    std::vector<double> lows;      // low end of the window of each point
    std::vector<Neighbours> neighbours;
    double width = 0;
    double half = 0;
    double resolution = 0;         // the search stops once its bracket is this narrow
    int widenings = 0;             // of a bracket, at most
    double reference_x = 0;
    Criterion criterion;

    // trials of a point at most: the reference, both ends, the widenings and the halvings of a
    // whole window
    int trial_limit() const;
    // transients of the deck to expect, for ordering the pool
    int expected_trials() const;
};

// The bracket search of one point, as the deck's control runs it; read_bisection replays it.
class PointSearch {
public:
    enum class Role { reference, pass_end, fail_end, middle };

    // centre is the neighbours' prediction, or none for a point that takes its whole window
    PointSearch(const BisectionPlan& plan, size_t point, const std::vector<double>& answers);

    Role role() const;
    double x() const;
    // Takes the verdict of the trial at x(); returns the deck's error text where it ends the point.
    std::string record(bool pass);
    bool searching() const { return searching_; }
    int trials() const { return trials_; }
    int widened() const { return widened_; }
    double pass_end() const { return pass_; }
    double fail_end() const { return fail_; }

private:
    const BisectionPlan& plan_;
    size_t point_;
    double low_ = 0, high_ = 0;
    double pass_ = 0, fail_ = 0, step_ = 0;
    bool known_pass_ = false, known_fail_ = false;
    int widened_ = 0;
    int trials_ = 0;
    bool searching_ = true;
};

struct Trial {
    int n = 0;                     // 0 reference, then the ends of the bracket and its middles
    double x = 0, qpre = 0, qend = 0, qext = 0;
    bool timed = false;            // crossings were measured
    double delay = 0, settle = 0;
    bool pass = false;
};

struct BisectionPoint {
    std::vector<Trial> trials;
    double answer = 0;             // the pass end of the last bracket
    double failing = 0;            // its fail end
    int widened = 0;
};

// Transients that the "HC try" lines of a deck show
int counted_trials(const std::string& lines);

// Reads and checks the "HC" lines of a bisection deck; anything short of a complete, consistent
// bisection of every point fails with the source named.
std::vector<BisectionPoint> read_bisection(const std::string& lines, const BisectionPlan& plan,
                                           const std::string& source);

struct ConstraintSweep {
    ConstraintSweep() = default;
    ConstraintSweep(SweepKind kind, std::string pin, std::string related, bool rise, bool clock_high = false)
        : kind(kind), pin(std::move(pin)), related(std::move(related)), rise(rise), clock_high(clock_high)
    {
    }
    SweepKind kind = SweepKind::setup;
    std::string pin;               // constrained or pulsed pin
    std::string related;           // the clock
    bool rise = true;              // edge of the constrained pin, or of the output for a clock pulse
    bool clock_high = false;       // a clear or preset pulse with the clock held high, not low
    bool clock_held_low = false;   // a recovery or removal with the clock low from power-up, not pulsed
    std::map<std::string, int> levels;   // the other free inputs, where they are not at their tie levels
    std::string case_name;         // of one of several cases of a constraint, else empty
    int forced = 0;                // the bit that an asynchronous pin under test forces
    int old_bit = -1, new_bit = -1;      // stored bit before and after the edge under test, -1 for D and a clear
    std::string name() const;      // for example setup_rising D rise
};

// The sweeps that the cell's constraints and pulses need, from its pin roles.
std::vector<ConstraintSweep> constraint_sweeps(const CellDescription& cell);

// Constraint tables use the first and the three last values of the first slew index.
std::vector<double> constraint_slews(const std::vector<double>& slew_index);

Criterion criterion_of(const ConstraintSweep& sweep, double vdd);
double reference_x(SweepKind kind);
double bracket_width();                  // of every kind but removal
double bracket_width(SweepKind kind);
double bracket_low(SweepKind kind, double constrained_slew, double clock_slew);
// half width of a neighbour's bracket, the resolution and the count of widenings
double bracket_half();
double bisection_resolution();
int bracket_widenings();

// The shared control text of decks/bisection.inc with the deck's own parts filled in.
struct BisectionParts {
    std::string declarations, point, transient, extreme, crossings;
};
std::string bisection_control(const std::string& decks, const BisectionPlan& plan,
                              const std::vector<std::pair<double, double>>& slews, const BisectionParts& parts);
// A job of a bisection deck, counting the transients that its lines show
SpiceJob bisection_job(const std::string& name, const std::string& deck, const BisectionPlan& plan);

// Deck of decks/constraint.sp for the given (constrained slew, clock slew) points of one sweep and
// their plan, every transient with its maximum step at step_limit.
std::string constraint_deck(const CharacterizeSetup& setup, const CellDescription& cell, const ConstraintSweep& sweep,
                            const std::vector<std::pair<double, double>>& points, const BisectionPlan& plan,
                            double step_limit);
// The points of a sweep's table in row-major order, or of a pulse's list, with their neighbours
BisectionPlan constraint_plan(const CharacterizeSetup& setup, const ConstraintSweep& sweep,
                              const std::vector<std::pair<double, double>>& points,
                              const std::vector<Neighbours>& neighbours);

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

// Larger step limits of the bisection decks against the fine step, at the fastest and the slowest
// point of every sweep of a cell. Each point bisects its whole window down to 1/16384 of it, so that
// the move is measured well below the 0.5 ps of the agreement.
struct StepLimitMove {
    std::string sweep;
    double slew = 0;      // of both pins
    double limit = 0;
    double fine = 0;      // the constraint at the fine step
    double answer = 0;    // at the limit
    double move() const { return answer - fine; }
};
std::vector<StepLimitMove> measure_step_limits(const CharacterizeSetup& setup, const CellDescription& cell,
                                               const std::vector<double>& limits, SpiceRunner& runner);
// The largest limit under which no move exceeds the agreement, and 0 when none holds.
double largest_holding_limit(const std::vector<StepLimitMove>& moves, double agreement);

ConstraintModels characterize_constraints(const CharacterizeSetup& setup, const CellDescription& cell,
                                          SpiceRunner& runner, std::ostream& log);

}  // namespace headtail
