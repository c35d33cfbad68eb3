#include "characterize/constraints.hpp"

#include "characterize/grid.hpp"
#include "kit/error.hpp"
#include "kit/spice_ports.hpp"
#include "spice/deck.hpp"
#include "spice/instance.hpp"
#include "spice/measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <optional>
#include <set>

namespace headtail {

namespace {

using Point = std::pair<double, double>;

// stimulus timeline, from the priming clock edge at prime
const double prime = 0.4e-9;
const double prime_top = 0.5e-9;    // flat top of the priming clock pulse
const double data_delay = 1e-9;     // D changes this long after the priming edge
const double edge_delay = 3e-9;     // the edge under test follows the priming edge by this
const double settle = 1e-9;         // simulated after the last edge
const double flat = 1e-14;          // shortest top of a pulse

// bisection and criteria
const double reference = 2e-9;      // x of every reference run
const double width = 0.5e-9;        // window, 0.49 ps after 10 halvings
const double removal_width = 1e-9;  // window of a removal, 0.49 ps after 11 halvings
const double half = 2e-12;          // a neighbour's bracket, 0.5 ps after 3 halvings
// 0.5 ps and 0.1% more, so that a bracket halved down to exactly 0.5 ps is not halved again
const double resolution = 0.5005e-12;
const int widenings = 6;            // the last step is 256 ps, past the window
const double delay_limit = 1.1;
const double band_share = 0.1;

// A piecewise-linear source from (time, value) pairs, the first at time 0.
std::string pwl(const std::vector<std::pair<std::string, std::string>>& points)
{
    std::string out;
    for (const auto& [time, value] : points)
        out += (out.empty() ? "" : " ") + time + " " + value;
    return "pwl(" + out + ")";
}

using Wave = std::vector<std::pair<std::string, std::string>>;

// an edge whose 50% crossing is at the given time, with the ramp named by ramp
void add_edge(Wave& wave, const std::string& at, const std::string& ramp, const std::string& from, const std::string& to)
{
    wave.push_back({"{" + at + "-" + ramp + "/2}", from});
    wave.push_back({"{" + at + "+" + ramp + "/2}", to});
}

// A pulse away from its base level and back, with 50% crossings at start and end, x apart. Its
// top reaches the share of the swing named by share (see the deck), which keeps the top at least
// the flat time long, because ngspice warns of two PWL points at one time.
void add_pulse(Wave& wave, const std::string& start, const std::string& end, const std::string& ramp,
               const std::string& share, bool high)
{
    std::string base = high ? "0" : "{vdd}";
    std::string top = high ? "{" + share + "*vdd}" : "{(1-" + share + ")*vdd}";
    wave.push_back({"{" + start + "-" + ramp + "/2}", base});
    wave.push_back({"{" + start + "-" + ramp + "/2+" + share + "*" + ramp + "}", top});
    wave.push_back({"{" + end + "+" + ramp + "/2-" + share + "*" + ramp + "}", top});
    wave.push_back({"{" + end + "+" + ramp + "/2}", base});
}

Wave priming_pulse()
{
    Wave wave{{"0", "0"}};
    add_edge(wave, "tprime", "trk", "0", "{vdd}");
    add_edge(wave, "tpfall", "trk", "{vdd}", "0");
    return wave;
}

struct Stimulus {
    std::string clock, data, clear;
    std::string edge_ramp;   // ramp of the edge under test
    int late_sign = 1;       // the moving edge is at the edge under test plus late_sign times x
};

Stimulus stimulus_of(const ConstraintSweep& sweep)
{
    std::string low = "0", high = "{vdd}";
    std::string from = sweep.rise ? low : high, to = sweep.rise ? high : low;
    Stimulus s;
    s.edge_ramp = "trk";
    s.clear = "{vdd}";
    Wave clock = priming_pulse();
    switch (sweep.kind) {
    case SweepKind::setup: {
        add_edge(clock, "tedge", "trk", "0", "{vdd}");
        Wave data{{"0", from}};
        add_edge(data, "tedge-x", "trc", from, to);
        s.data = pwl(data);
        s.late_sign = -1;
        break;
    }
    case SweepKind::hold: {
        // the late edge is the constrained one, so D holds its opposite at the edge
        add_edge(clock, "tedge", "trk", "0", "{vdd}");
        Wave data{{"0", from}};
        add_edge(data, "tdata", "trc", to, from);
        add_edge(data, "tedge+x", "trc", from, to);
        data.front().second = to;
        s.data = pwl(data);
        break;
    }
    case SweepKind::recovery:
    case SweepKind::removal: {
        // D holds the bit that the pin does not force, so that a clock edge would move the output.
        // The priming pulse leaves clocked stack nodes of the master partly discharged, and with
        // the clock low they float back over about 100 us, so a clock held low from power-up is a
        // case of its own.
        if (sweep.clock_held_low)
            clock = {{"0", "0"}};
        add_edge(clock, "tedge", "trk", "0", "{vdd}");
        s.data = sweep.forced ? "0" : "{vdd}";
        Wave clear{{"0", "0"}};
        add_edge(clear, sweep.kind == SweepKind::recovery ? "tedge-x" : "tedge+x", "trc", "0", "{vdd}");
        s.clear = pwl(clear);
        s.late_sign = sweep.kind == SweepKind::recovery ? -1 : 1;
        break;
    }
    case SweepKind::clock_high:
    case SweepKind::clock_low: {
        Wave data{{"0", from}};
        add_edge(data, "tdata", "trc", from, to);
        s.data = pwl(data);
        if (sweep.kind == SweepKind::clock_high) {
            add_pulse(clock, "tedge", "tedge+x", "trk", "fk", true);
        } else {
            clock = {{"0", "0"}};
            add_edge(clock, "tprime", "trk", "0", "{vdd}");
            add_pulse(clock, "tedge-x", "tedge", "trk", "fk", false);
            s.late_sign = -1;
        }
        break;
    }
    case SweepKind::clear_low: {
        s.data = sweep.forced ? "0" : "{vdd}";
        if (sweep.clock_high)
            add_edge(clock, "tedge-1n", "trk", "0", "{vdd}");
        Wave clear{{"0", "{vdd}"}};
        add_pulse(clear, "tedge", "tedge+x", "trc", "fc", false);
        s.clear = pwl(clear);
        s.edge_ramp = "trc";
        break;
    }
    }
    s.clock = pwl(clock);
    return s;
}

std::string group_of(SweepKind kind)
{
    switch (kind) {
    case SweepKind::setup: return "setup_rising";
    case SweepKind::hold: return "hold_rising";
    case SweepKind::recovery: return "recovery_rising";
    case SweepKind::removal: return "removal_rising";
    default: return "min_pulse_width";
    }
}

bool is_pulse(SweepKind kind)
{
    return kind == SweepKind::clock_high || kind == SweepKind::clock_low || kind == SweepKind::clear_low;
}

// +1 when value lies within band of target beyond the six digits that ngspice prints, -1 when it
// lies outside beyond them, 0 when the printed figures cannot tell
int within(double value, double target, double band)
{
    double margin = band - std::fabs(value - target);
    double tolerance = 1e-5 * (std::fabs(value) + std::fabs(target) + band) + 1e-18;
    return margin > tolerance ? 1 : (margin < -tolerance ? -1 : 0);
}

int at_most(double value, double limit)
{
    double tolerance = 1e-5 * (std::fabs(value) + std::fabs(limit)) + 1e-21;
    return value < limit - tolerance ? 1 : (value > limit + tolerance ? -1 : 0);
}

bool same_x(double printed, double expected)
{
    return std::fabs(printed - expected) <= 1e-5 * std::fabs(expected) + 1e-18;
}

}  // namespace

std::string ConstraintSweep::name() const
{
    std::string name;
    switch (kind) {
    case SweepKind::clock_high: name = "min_pulse_width " + pin + " high, Q " + (rise ? "rise" : "fall"); break;
    case SweepKind::clock_low: name = "min_pulse_width " + pin + " low, Q " + (rise ? "rise" : "fall"); break;
    case SweepKind::clear_low: name = "min_pulse_width " + pin + " low" + (clock_high ? ", " + related + " high" : ""); break;
    default: name = group_of(kind) + " " + pin + " " + (rise ? "rise" : "fall"); break;
    }
    if (!case_name.empty())
        name += ", " + case_name;
    return clock_held_low ? name + ", " + related + " held low" : name;
}

std::vector<double> constraint_slews(const std::vector<double>& slew_index)
{
    // setup and hold bend at large slews and are straight at small ones, so the subset keeps the
    // smallest slew and the three largest
    if (slew_index.size() < 4)
        fail("constraint tables take the first and the three last slews of the first index, which holds only " +
             std::to_string(slew_index.size()) + " values");
    return {slew_index.front(), slew_index[slew_index.size() - 3], slew_index[slew_index.size() - 2], slew_index.back()};
}

double reference_x(SweepKind) { return reference; }
double bracket_width() { return width; }
double bracket_width(SweepKind kind) { return kind == SweepKind::removal ? removal_width : width; }
double bracket_half() { return half; }
double bisection_resolution() { return resolution; }
int bracket_widenings() { return widenings; }

std::vector<Neighbours> table_neighbours(size_t rows, size_t columns)
{
    std::vector<Neighbours> out(rows * columns);
    for (size_t i = 0; i < rows; ++i)
        for (size_t m = 0; m < columns; ++m) {
            Neighbours& n = out[i * columns + m];
            if (m > 0) {
                n.along = static_cast<int>(i * columns + m - 1);
                if (i > 0) {
                    n.across = static_cast<int>((i - 1) * columns + m);
                    n.corner = static_cast<int>((i - 1) * columns + m - 1);
                }
            } else if (i > 0) {
                n.along = static_cast<int>((i - 1) * columns);
            }
        }
    return out;
}

std::vector<Neighbours> chain_neighbours(size_t points)
{
    std::vector<Neighbours> out(points);
    for (size_t k = 1; k < points; ++k)
        out[k].along = static_cast<int>(k - 1);
    return out;
}

namespace {

int halvings_of(double from, double to)
{
    int count = 0;
    while (from > to) {
        from /= 2;
        ++count;
    }
    return count;
}

}  // namespace

int BisectionPlan::trial_limit() const
{
    return 3 + widenings + halvings_of(width, resolution);
}

int BisectionPlan::expected_trials() const
{
    int whole = 3 + halvings_of(width, resolution);
    int near = 4 + halvings_of(2 * half, resolution);
    int total = 0;
    for (const Neighbours& n : neighbours)
        total += n.along < 0 ? whole : near;
    return total;
}

PointSearch::PointSearch(const BisectionPlan& plan, size_t point, const std::vector<double>& answers)
    : plan_(plan), point_(point)
{
    low_ = plan.lows.at(point);
    high_ = low_ + plan.width;
    const Neighbours& n = plan.neighbours.at(point);
    if (n.along < 0) {
        fail_ = low_;
        pass_ = high_;
        step_ = plan.width;
        return;
    }
    double centre = answers.at(n.along);
    if (n.across >= 0)
        centre = centre + answers.at(n.across) - answers.at(n.corner);
    if (centre < low_ + plan.half)
        centre = low_ + plan.half;
    if (centre > high_ - plan.half)
        centre = high_ - plan.half;
    fail_ = centre - plan.half;
    pass_ = centre + plan.half;
    step_ = 2 * plan.half;
}

PointSearch::Role PointSearch::role() const
{
    if (trials_ == 0)
        return Role::reference;
    if (!known_pass_)
        return Role::pass_end;
    if (!known_fail_)
        return Role::fail_end;
    return Role::middle;
}

double PointSearch::x() const
{
    switch (role()) {
    case Role::reference: return plan_.reference_x;
    case Role::pass_end: return pass_;
    case Role::fail_end: return fail_;
    default: return (pass_ + fail_) / 2;
    }
}

std::string PointSearch::record(bool pass)
{
    if (!searching_)
        fail("point " + std::to_string(point_) + " has a trial after its search ended");
    std::string point = "point " + std::to_string(point_);
    std::string error;
    switch (role()) {
    case Role::reference:
        if (!pass)
            error = "the reference of " + point + " fails its own criterion";
        break;
    case Role::pass_end:
        if (pass) {
            known_pass_ = true;
        } else if (pass_ >= high_) {
            error = point + " fails at the pass end of its window, x = " + picoseconds(pass_);
        } else if (widened_ >= plan_.widenings) {
            error = point + " fails at the pass end of its bracket after " + std::to_string(widened_) +
                    " widenings, x = " + picoseconds(pass_);
        } else {
            fail_ = pass_;
            known_fail_ = true;
            step_ = 2 * step_;
            pass_ = fail_ + step_;
            if (pass_ > high_)
                pass_ = high_;
            ++widened_;
        }
        break;
    case Role::fail_end:
        if (!pass) {
            known_fail_ = true;
        } else if (fail_ <= low_) {
            error = point + " passes at the fail end of its window, x = " + picoseconds(fail_);
        } else if (widened_ >= plan_.widenings) {
            error = point + " passes at the fail end of its bracket after " + std::to_string(widened_) +
                    " widenings, x = " + picoseconds(fail_);
        } else {
            pass_ = fail_;
            known_pass_ = true;
            step_ = 2 * step_;
            fail_ = pass_ - step_;
            if (fail_ < low_)
                fail_ = low_;
            ++widened_;
        }
        break;
    case Role::middle:
        (pass ? pass_ : fail_) = (pass_ + fail_) / 2;
        break;
    }
    ++trials_;
    if (!error.empty())
        searching_ = false;
    if (known_pass_ && known_fail_ && pass_ - fail_ <= plan_.resolution)
        searching_ = false;
    if (searching_ && trials_ >= plan_.trial_limit()) {
        error = point + " has run all " + std::to_string(plan_.trial_limit()) + " of its trials";
        searching_ = false;
    }
    return error;
}

int counted_trials(const std::string& lines)
{
    int count = 0;
    std::size_t at = 0;
    while ((at = lines.find("HC try ", at)) != std::string::npos) {
        if (at == 0 || lines[at - 1] == '\n')
            ++count;
        at += 7;
    }
    return count;
}

// Each kind of constraint of sg13g2_dfrbp_1 lies inside one half-nanosecond bracket at every slew
// of the index, with 100 ps or more to spare at its extremes in run
// constraints-full-5ef2526004-20261222 (setup 20 to 246 ps, hold -127 to 58 ps, recovery 66 to
// 240 ps, removal -209 to -51 ps, pulse widths 71 to 247 ps). The removal of SET_B of
// sg13g2_sdfbbp_1 passed the end of that bracket at a 320 ps clock in run
// trial-7782b97b8e+changes-20261223, so a removal takes a window of 1 ns. A deck whose bracket
// misses an answer fails.
double bracket_low(SweepKind kind, double, double)
{
    switch (kind) {
    case SweepKind::setup:
    case SweepKind::recovery:
        return -0.1e-9;
    case SweepKind::hold:
        return -0.3e-9;
    case SweepKind::removal:
        return -0.4e-9;
    default:
        return 0.0;
    }
}

Criterion criterion_of(const ConstraintSweep& sweep, double vdd)
{
    Criterion c;
    c.vband = band_share * vdd;
    c.limit = delay_limit;
    switch (sweep.kind) {
    case SweepKind::setup:
    case SweepKind::clock_high:
    case SweepKind::clock_low:
        c.vold = sweep.rise ? 0 : vdd;
        c.vnew = sweep.rise ? vdd : 0;
        break;
    case SweepKind::hold:
        // D held the opposite of its late edge at the clock edge, after the priming edge stored the far level
        c.vold = sweep.rise ? vdd : 0;
        c.vnew = sweep.rise ? 0 : vdd;
        break;
    case SweepKind::recovery:
        c.vold = 0;
        c.vnew = vdd;
        break;
    case SweepKind::removal:
        c.vold = 0;
        c.vnew = 0;
        break;
    case SweepKind::clear_low:
        c.vold = vdd;
        c.vnew = 0;
        break;
    }
    if (sweep.old_bit >= 0 && sweep.new_bit >= 0) {
        c.vold = sweep.old_bit * vdd;
        c.vnew = sweep.new_bit * vdd;
    }
    c.timed = sweep.kind != SweepKind::removal;
    c.use_extreme = sweep.kind != SweepKind::setup && sweep.kind != SweepKind::recovery;
    c.settled_window = c.use_extreme && sweep.kind != SweepKind::removal;
    return c;
}

std::vector<ConstraintSweep> constraint_sweeps(const CellDescription& cell)
{
    if (!cell.roles)
        fail_at(cell.path, 0, cell.name + " has no pin roles, so its constraints have no stimulus");
    const SequentialRoles& roles = *cell.roles;
    auto async_pins = roles.asynchronous();
    auto is_async = [&](const std::string& pin) {
        return std::find(async_pins.begin(), async_pins.end(), pin) != async_pins.end();
    };
    // free inputs at their tie levels, with the data pin at the given level
    auto tie_levels = [&](int data) {
        std::map<std::string, int> levels;
        for (const std::string& pin : free_inputs(cell))
            levels[pin] = pin == roles.data ? data : roles.ties.at(pin);
        return levels;
    };
    auto stored = [&](std::map<std::string, int> levels, const std::string& pin, int level) {
        levels[pin] = level;
        return next_state_of(cell, levels);
    };

    std::vector<ConstraintSweep> sweeps;
    for (const CellConstraint& constraint : cell.constraints) {
        if (constraint.related != roles.clock)
            fail_at(cell.path, 0, constraint.type + " of " + constraint.pin + " is not against the clock " + roles.clock);
        bool data = constraint.type == "setup_rising" || constraint.type == "hold_rising";
        bool recovery = constraint.type == "recovery_rising" || constraint.type == "removal_rising";
        if (data && !is_async(constraint.pin) && constraint.pin != roles.clock && !constraint.cases.empty()) {
            SweepKind kind = constraint.type == "setup_rising" ? SweepKind::setup : SweepKind::hold;
            for (const auto& levels : constraint.cases) {
                // the sweep names its levels where they are not the tie levels of the data pin's own case
                std::string case_name =
                    constraint.cases.size() > 1 || constraint.pin != roles.data ? levels_text(levels) : "";
                for (bool rise : {true, false}) {
                    ConstraintSweep sweep{kind, constraint.pin, constraint.related, rise};
                    sweep.levels = levels;
                    sweep.case_name = case_name;
                    int from = stored(levels, constraint.pin, rise ? 0 : 1), to = stored(levels, constraint.pin, rise ? 1 : 0);
                    if (from == to)
                        fail_at(cell.path, 0, constraint.type + " of " + constraint.pin + ": the pin does not change the stored bit");
                    sweep.old_bit = kind == SweepKind::setup ? from : to;
                    sweep.new_bit = kind == SweepKind::setup ? to : from;
                    sweeps.push_back(sweep);
                }
            }
        } else if (recovery && is_async(constraint.pin)) {
            SweepKind kind = constraint.type == "recovery_rising" ? SweepKind::recovery : SweepKind::removal;
            std::vector<std::map<std::string, int>> cases = constraint.cases;
            if (cases.empty())
                cases.push_back({});
            for (const auto& levels : cases) {
                ConstraintSweep sweep{kind, constraint.pin, constraint.related, true};
                sweep.forced = constraint.pin == roles.clear ? 0 : 1;
                std::map<std::string, int> all = tie_levels(0);
                for (const auto& [pin, level] : levels)
                    all[pin] = level;
                if (stored(all, roles.data, 1 - sweep.forced) != 1 - sweep.forced)
                    fail_at(cell.path, 0, "the data pin of " + cell.name + " cannot store the bit that " + constraint.pin +
                                              " does not force");
                if (cases.size() > 1) {
                    sweep.levels = levels;
                    sweep.case_name = levels_text(levels);
                }
                sweep.old_bit = sweep.forced;
                sweep.new_bit = kind == SweepKind::recovery ? 1 - sweep.forced : sweep.forced;
                // after a clock pulse while the pin is asserted, and with the clock low throughout
                for (bool held_low : {false, true}) {
                    sweep.clock_held_low = held_low;
                    sweeps.push_back(sweep);
                }
            }
        } else {
            fail_at(cell.path, 0, "no stimulus for " + constraint.type + " of pin " + constraint.pin);
        }
    }
    for (const CellPulse& pulse : cell.pulses) {
        if (pulse.pin == roles.clock && (pulse.level == "high" || pulse.level == "low")) {
            SweepKind kind = pulse.level == "high" ? SweepKind::clock_high : SweepKind::clock_low;
            for (bool rise : {true, false}) {
                ConstraintSweep sweep{kind, pulse.pin, roles.clock, rise};
                sweep.old_bit = stored(tie_levels(0), roles.data, rise ? 0 : 1);
                sweep.new_bit = stored(tie_levels(0), roles.data, rise ? 1 : 0);
                if (sweep.old_bit != (rise ? 0 : 1) || sweep.new_bit != (rise ? 1 : 0))
                    fail_at(cell.path, 0, "the data pin of " + cell.name + " does not store its own level at the tie levels");
                sweeps.push_back(sweep);
            }
        } else if (is_async(pulse.pin) && pulse.level == "low") {
            // the clock high holds the master latch closed on the stored bit, which a short pulse
            // may leave to restore itself, so both clock levels are cases of the pulse
            for (bool clock_high : {false, true}) {
                ConstraintSweep sweep{SweepKind::clear_low, pulse.pin, roles.clock, false, clock_high};
                sweep.forced = pulse.pin == roles.clear ? 0 : 1;
                sweep.old_bit = 1 - sweep.forced;
                sweep.new_bit = sweep.forced;
                sweeps.push_back(sweep);
            }
        } else {
            fail_at(cell.path, 0, "no stimulus for a " + pulse.level + " pulse of pin " + pulse.pin);
        }
    }
    return sweeps;
}

std::string bisection_control(const std::string& decks, const BisectionPlan& plan, const std::vector<Point>& slews,
                              const BisectionParts& parts)
{
    if (slews.empty() || slews.size() != plan.lows.size() || slews.size() != plan.neighbours.size())
        fail("a bisection deck needs one window and one set of neighbours for each of its points");
    if (!(plan.width > 0) || plan.width > 1e-9 * (1 + 1e-12))
        fail("a bracket must be wider than 0 and at most 1 ns, not " + picoseconds(plan.width));
    if (!(plan.resolution > 0) || !(plan.half > 0) || 2 * plan.half > plan.width || plan.widenings < 0)
        fail("a bisection needs a resolution, a neighbour's bracket inside its window and a widening count");
    std::vector<double> constrained, clock, along, across, corner;
    for (const auto& [a, b] : slews) {
        constrained.push_back(a);
        clock.push_back(b);
    }
    for (size_t k = 0; k < plan.neighbours.size(); ++k) {
        const Neighbours& n = plan.neighbours[k];
        int point = static_cast<int>(k);
        bool valid = n.along < point && (n.across < 0) == (n.corner < 0) && n.across < point && n.corner < point &&
                     (n.along >= 0 || n.across < 0);
        if (!valid)
            fail("point " + std::to_string(k) + " is predicted from points that do not come before it");
        along.push_back(n.along);
        across.push_back(n.across);
        corner.push_back(n.corner);
    }
    const Criterion& c = plan.criterion;
    std::map<std::string, std::string> values{
        {"constrained_slews", spice_list(constrained)},
        {"clock_slews", spice_list(clock)},
        {"bracket_lows", spice_list(plan.lows)},
        {"along", spice_list(along)},
        {"across", spice_list(across)},
        {"corner", spice_list(corner)},
        {"answers", spice_list(std::vector<double>(slews.size(), 0.0))},
        {"points", std::to_string(slews.size())},
        {"trial_limit", std::to_string(plan.trial_limit())},
        {"bracket_width", spice_number(plan.width)},
        {"half_width", spice_number(plan.half)},
        {"resolution", spice_number(plan.resolution)},
        {"widenings", std::to_string(plan.widenings)},
        {"reference_x", spice_number(plan.reference_x)},
        {"vold", spice_number(c.vold)},
        {"vnew", spice_number(c.vnew)},
        {"vband", spice_number(c.vband)},
        {"timed", c.timed ? "1" : "0"},
        {"use_extreme", c.use_extreme ? "1" : "0"},
        {"settled_window", c.settled_window ? "1" : "0"},
        {"delay_limit", spice_number(c.limit)},
        {"declarations", parts.declarations},
        {"point", parts.point},
        {"transient", parts.transient},
        {"extreme", parts.extreme},
        {"crossings", parts.crossings},
    };
    return render_template_file(decks + "/bisection.inc", values);
}

SpiceJob bisection_job(const std::string& name, const std::string& deck, const BisectionPlan& plan)
{
    SpiceJob job;
    job.name = name;
    job.tag = "HC";
    job.deck = deck;
    job.points = static_cast<int>(plan.lows.size());
    job.transients = plan.expected_trials();
    job.count = counted_trials;
    job.check = [plan](const std::string& lines, const std::string& source) { read_bisection(lines, plan, source); };
    job.refuse = {"Warning", "warning"};
    return job;
}

BisectionPlan constraint_plan(const CharacterizeSetup& setup, const ConstraintSweep& sweep, const std::vector<Point>& points,
                              const std::vector<Neighbours>& neighbours)
{
    if (neighbours.size() != points.size())
        fail("a bisection plan needs the neighbours of each of its " + std::to_string(points.size()) + " points");
    BisectionPlan plan;
    for (const auto& [constrained, clock] : points)
        plan.lows.push_back(bracket_low(sweep.kind, constrained, clock));
    plan.neighbours = neighbours;
    plan.width = bracket_width(sweep.kind);
    plan.half = half;
    plan.resolution = resolution;
    plan.widenings = widenings;
    plan.reference_x = reference_x(sweep.kind);
    plan.criterion = criterion_of(sweep, setup.vdd);
    return plan;
}

std::string constraint_deck(const CharacterizeSetup& setup, const CellDescription& cell, const ConstraintSweep& sweep,
                            const std::vector<Point>& points, const BisectionPlan& plan, double step_limit)
{
    const LibertyHeader& header = setup.header;
    // the ramps and the edge times assume the kit's thresholds
    if (header.delay_threshold_rise() != 0.5 || header.delay_threshold_fall() != 0.5 ||
        header.slew_lower_rise() != 0.2 || header.slew_upper_rise() != 0.8 || header.slew_lower_fall() != 0.2 ||
        header.slew_upper_fall() != 0.8 || header.slew_derate() != 1)
        fail("constraint decks need 50% delay thresholds, 20% and 80% slew thresholds and a slew derate of 1");
    if (!cell.roles || !cell.ff)
        fail_at(cell.path, 0, cell.name + " is not a flop with pin roles");
    const SequentialRoles& roles = *cell.roles;
    if (points.empty())
        fail("a constraint deck needs at least one point");
    if (is_pulse(sweep.kind))
        for (const auto& [constrained, clock] : points)
            if (constrained != clock)
                fail("a pulse sweep drives every pin at the pulsed pin's slew");

    // pins to nodes: the data node is the constrained pin of a setup or hold, else the data pin;
    // the clear node is the asynchronous pin under test, else the clear or preset pin, held inactive
    bool data_sweep = sweep.kind == SweepKind::setup || sweep.kind == SweepKind::hold;
    bool async_sweep = sweep.kind == SweepKind::recovery || sweep.kind == SweepKind::removal ||
                       sweep.kind == SweepKind::clear_low;
    std::string data_pin = data_sweep ? sweep.pin : roles.data;
    std::string clear_pin = async_sweep ? sweep.pin : (!roles.clear.empty() ? roles.clear : roles.preset);
    auto async_pins = roles.asynchronous();
    std::map<std::string, std::string> nodes{{cell.power, "vdd"}, {cell.ground, "vss"}};
    std::string ties;
    for (const CellPin& pin : cell.pins) {
        if (pin.name == roles.clock)
            nodes[pin.name] = "clk";
        else if (pin.name == data_pin)
            nodes[pin.name] = "data";
        else if (!clear_pin.empty() && pin.name == clear_pin)
            nodes[pin.name] = "clear";
        else if (pin.direction == "output")
            nodes[pin.name] = pin.function == cell.ff->state ? "q" : (pin.function == cell.ff->state_inverted ? "qn" : "");
        else {
            int level = 1;
            if (sweep.levels.count(pin.name))
                level = sweep.levels.at(pin.name);
            else if (std::find(async_pins.begin(), async_pins.end(), pin.name) == async_pins.end())
                level = roles.ties.at(pin.name);
            nodes[pin.name] = "tie_" + pin.name;
            ties += "vtie_" + pin.name + " tie_" + pin.name + " 0 " + spice_number(level * setup.vdd) + "\n";
        }
        if (nodes[pin.name].empty())
            fail_at(cell.path, 0, "output " + pin.name + " is neither the ff state nor its inverse");
    }
    bool has_q = false, has_qn = false;
    for (const auto& [pin, node] : nodes) {
        has_q = has_q || node == "q";
        has_qn = has_qn || node == "qn";
    }
    if (!has_q)
        fail_at(cell.path, 0, cell.name + " needs an output of the ff state");
    std::string instance = "xdut";
    for (const std::string& port : read_subckt_ports(setup.kit.stdcell_spice(), cell.name)) {
        auto node = nodes.find(port);
        if (node == nodes.end())
            fail("port " + port + " of " + cell.name + " in the kit's SPICE is not in " + cell.path);
        instance += " " + node->second;
    }
    instance += " " + cell.name;

    if (!(step_limit > 0))
        fail("a constraint deck needs a positive step limit");
    Stimulus stimulus = stimulus_of(sweep);
    const Criterion& c = plan.criterion;
    std::string print_step = spice_number(std::min(step_limit, 1e-12));
    double vhalf = (c.vnew > c.vold ? header.output_threshold_rise() : header.output_threshold_fall()) * setup.vdd;
    double vsettled = c.vnew > c.vold ? setup.vdd - c.vband : c.vband;

    BisectionParts parts;
    parts.declarations =
        "let trc = 0\nlet trk = 0\nlet trmax = 0\nlet tmax = 0\nlet tc = 0\nlet tpre = 0\n"
        "let late = 0\nlet tstop = 0\nlet tlast = 0";
    parts.point =
        "  alterparam sc = $&sc\n"
        "  alterparam sk = $&sk\n"
        "  let trc = sc / 0.6\n"
        "  let trk = sk / 0.6\n"
        "  let trmax = trc\n"
        "  if trk gt trc\n"
        "    let trmax = trk\n"
        "  end\n"
        "  * a pass or fail needs no fine crossing time, so the step is the bisection's own limit\n"
        "  let tmax = " + spice_number(step_limit) + "\n"
        "  let tc = " + spice_number(prime + edge_delay) + "\n"
        "  let tpre = tc - " + stimulus.edge_ramp + " / 2";
    parts.transient =
        "    alterparam x = $&x\n"
        "    reset\n"
        "    let late = " + std::string(stimulus.late_sign > 0 ? "x" : "-x") + "\n"
        "    if late lt 0\n"
        "      let late = 0\n"
        "    end\n"
        "    let tstop = tc + late + trmax + " + spice_number(settle) + "\n"
        "    let tlast = tstop - " + print_step + "\n"
        "    tran " + print_step + " $&tstop 0 $&tmax\n"
        "    meas tran qpre find v(q) at=$&tpre\n"
        "    meas tran qend find v(q) at=$&tlast";
    parts.extreme = std::string("      meas tran qext ") + (c.vnew > 0.5 * setup.vdd ? "min" : "max") +
                    " v(q) from=$&twin to=$&tlast";
    parts.crossings =
        "      meas tran tq when v(q)=" + spice_number(vhalf) + " cross=last td=$&tpre\n"
        "      meas tran tb when v(q)=" + spice_number(vsettled) + " cross=1 td=$&tpre\n"
        "      let delay = tq - tc\n"
        "      let settle = tb - tc";

    std::string what;
    switch (sweep.kind) {
    case SweepKind::setup: what = "the time from " + sweep.pin + "'s edge to the clock edge"; break;
    case SweepKind::hold: what = "the time from the clock edge to " + sweep.pin + "'s late edge"; break;
    case SweepKind::recovery:
        what = std::string("the time from the release of the ") + (sweep.forced ? "preset" : "clear") + " to the clock edge";
        break;
    case SweepKind::removal:
        what = std::string("the time from the clock edge to the release of the ") + (sweep.forced ? "preset" : "clear");
        break;
    default: what = "the 50% width of the pulse"; break;
    }

    auto values = deck_values(setup, cell.name);
    values.insert({
        {"sweep", sweep.name() + " against " + sweep.related},
        {"what", what},
        {"first_constrained_slew", spice_number(points.front().first)},
        {"first_clock_slew", spice_number(points.front().second)},
        {"reference_x", spice_number(plan.reference_x)},
        {"prime", spice_number(prime)},
        {"data_delay", spice_number(data_delay)},
        {"edge_delay", spice_number(edge_delay)},
        {"prime_top", spice_number(prime_top)},
        {"flat", spice_number(flat)},
        {"clock_wave", stimulus.clock},
        {"data_wave", stimulus.data},
        {"clear_wave", stimulus.clear},
        {"tie_sources", ties},
        {"instance", instance},
        // the smallest load, where the 10% allowance on clock-to-Q is smallest, so the tables lean
        // to the safe side
        {"loads", "cq q 0 " + spice_number(setup.load_index.front()) + "\n" +
                      (has_qn ? "cqn qn 0 " + spice_number(setup.load_index.front()) + "\n" : std::string())},
        {"bisection", bisection_control(setup.decks, plan, points, parts)},
    });
    return render_template_file(setup.decks + "/constraint.sp", values);
}

std::vector<BisectionPoint> read_bisection(const std::string& lines, const BisectionPlan& plan, const std::string& source)
{
    const Criterion& c = plan.criterion;
    const int limit = plan.trial_limit();
    const int points = static_cast<int>(plan.lows.size());
    if (plan.neighbours.size() != plan.lows.size())
        fail(source + ": the plan gives neighbours for " + std::to_string(plan.neighbours.size()) + " of its " +
             std::to_string(points) + " points");
    std::vector<RecordForm> forms{
        {"try", 2, {{"x", "qpre", "qend", "qext", "pass"}, {"x", "qpre", "qend", "qext", "delay", "settle", "pass"}}},
        {"answer", 1, {{"x"}}},
    };
    auto records = parse_records(lines, "HC", forms, source);

    std::vector<std::vector<std::optional<Trial>>> tried(points, std::vector<std::optional<Trial>>(limit));
    std::vector<std::optional<std::pair<double, int>>> answers(points);
    for (const TaggedRecord& record : records) {
        int k = record.indexes[0];
        if (k >= points)
            fail_at(source, record.line, "point " + std::to_string(k) + " is not one of the deck's " +
                                             std::to_string(points) + " points");
        if (record.kind == "answer") {
            if (answers[k])
                fail_at(source, record.line, "point " + std::to_string(k) + " has a second answer");
            answers[k] = std::make_pair(record.at("x"), record.line);
            continue;
        }
        int n = record.indexes[1];
        if (n >= limit)
            fail_at(source, record.line, "point " + std::to_string(k) + " has a trial " + std::to_string(n) + " past its " +
                                             std::to_string(limit) + " trials");
        if (tried[k][n])
            fail_at(source, record.line, "trial " + std::to_string(n) + " of point " + std::to_string(k) + " is printed twice");
        if (answers[k])
            fail_at(source, record.line, "point " + std::to_string(k) + " has a trial after its answer");
        double pass = record.at("pass");
        if (pass != 0 && pass != 1)
            fail_at(source, record.line, "a verdict must be 0 or 1");
        Trial trial;
        trial.n = n;
        trial.x = record.at("x");
        trial.qpre = record.at("qpre");
        trial.qend = record.at("qend");
        trial.qext = record.at("qext");
        trial.timed = record.has("delay");
        if (trial.timed) {
            trial.delay = record.at("delay");
            trial.settle = record.at("settle");
        }
        trial.pass = pass == 1;
        tried[k][n] = trial;
    }

    // each point's search replayed from its own verdicts, in the deck's order
    std::vector<BisectionPoint> result(points);
    std::vector<double> found(points, 0.0);
    for (int k = 0; k < points; ++k) {
        std::string point = "point " + std::to_string(k);
        PointSearch search(plan, static_cast<size_t>(k), found);
        double dref = 0;
        int n = 0;
        for (; n < limit && search.searching(); ++n) {
            if (!tried[k][n])
                fail_at(source, 0, point + " has no trial " + std::to_string(n) + ", although its search goes on");
            const Trial& trial = *tried[k][n];
            std::string where = point + " trial " + std::to_string(n);
            double expected = search.x();
            if (!same_x(trial.x, expected))
                fail_at(source, 0, where + " ran at x = " + picoseconds(trial.x) + ", but the search puts it at " +
                                       picoseconds(expected));

            // the state that the priming edge or the clear pin set
            if (within(trial.qpre, c.vold, c.vband) < 0) {
                char text[160];
                std::snprintf(text, sizeof text, " starts from Q = %.4g V before the edge, not %.4g V", trial.qpre, c.vold);
                fail_at(source, 0, where + text);
            }

            // the verdict again from the printed figures
            int levels = std::min(within(trial.qpre, c.vold, c.vband), within(trial.qend, c.vnew, c.vband));
            int extreme = c.use_extreme ? within(trial.qext, c.vnew, c.vband) : 1;
            int good = std::min(levels, extreme);
            int timing = !c.timed ? -1 : (n == 0 ? levels : good);
            if ((timing == 1 && !trial.timed) || (timing == -1 && trial.timed))
                fail_at(source, 0, where + (trial.timed ? " measured crossings that its levels rule out"
                                                        : " has levels that pass but no crossings"));
            int pass = good;
            if (trial.timed && n > 0) {
                if (good < 0)
                    fail_at(source, 0, where + " measured crossings that its levels rule out");
                pass = at_most(trial.delay, c.limit * dref);
            }
            if ((pass == 1 && !trial.pass) || (pass == -1 && trial.pass))
                fail_at(source, 0, where + " has the verdict pass=" + std::to_string(trial.pass ? 1 : 0) +
                                       ", which its own figures contradict");
            if (n == 0 && trial.pass && c.timed)
                dref = trial.delay;

            std::string error = search.record(trial.pass);
            if (!error.empty())
                fail_at(source, 0, error);
            result[k].trials.push_back(trial);
        }
        if (n < limit && tried[k][n])
            fail_at(source, 0, point + " has a trial " + std::to_string(n) + " after its search ended");
        if (!answers[k])
            fail_at(source, 0, point + " has no answer");
        if (!same_x(answers[k]->first, search.pass_end()))
            fail_at(source, answers[k]->second, point + " answers " + picoseconds(answers[k]->first) +
                                                    ", which is not the pass end of its last bracket, " +
                                                    picoseconds(search.pass_end()));
        result[k].answer = search.pass_end();
        result[k].failing = search.fail_end();
        result[k].widened = search.widened();
        found[k] = search.pass_end();
    }
    return result;
}

std::vector<double> widest(const std::vector<std::vector<double>>& cases)
{
    if (cases.empty())
        fail("a pulse width needs at least one data case");
    std::vector<double> out = cases.front();
    for (const auto& values : cases) {
        if (values.size() != out.size())
            fail("the data cases of a pulse have different slew counts");
        for (size_t i = 0; i < values.size(); ++i)
            out[i] = std::max(out[i], values[i]);
    }
    return out;
}

Worst unseen_worst(const Table2D& table, const std::vector<UnseenPoint>& points, const Bound& bound, const std::string& what)
{
    if (points.empty())
        fail(what + ": no unseen points");
    std::vector<Comparison> comparisons;
    for (const UnseenPoint& point : points) {
        char where[160];
        std::snprintf(where, sizeof where, "%s at slews %.2f ps and %.2f ps", what.c_str(), point.x * 1e12, point.y * 1e12);
        comparisons.push_back({table.interpolate(point.x, point.y), point.fresh, where});
    }
    return worst_of(comparisons, bound);
}

Worst unseen_worst_1d(const std::vector<double>& slews, const std::vector<double>& widths,
                      const std::vector<UnseenPoint>& points, const Bound& bound, const std::string& what)
{
    if (slews.size() != widths.size() || slews.size() < 2)
        fail(what + ": a pulse table needs at least two slews and one width for each");
    if (points.empty())
        fail(what + ": no unseen points");
    std::vector<Comparison> comparisons;
    for (const UnseenPoint& point : points) {
        size_t i = interval_of(slews, point.x, what + " slew");
        double u = (point.x - slews[i]) / (slews[i + 1] - slews[i]);
        char where[160];
        std::snprintf(where, sizeof where, "%s at slew %.2f ps", what.c_str(), point.x * 1e12);
        comparisons.push_back({(1 - u) * widths[i] + u * widths[i + 1], point.fresh, where});
    }
    return worst_of(comparisons, bound);
}

std::vector<StepLimitMove> measure_step_limits(const CharacterizeSetup& setup, const CellDescription& cell,
                                               const std::vector<double>& limits, SpiceRunner& runner)
{
    if (limits.empty())
        fail("no step limit to measure");
    std::vector<double> slews = constraint_slews(setup.slew_index);
    std::vector<double> all{setup.grid.fine_step};
    all.insert(all.end(), limits.begin(), limits.end());
    std::vector<SpiceJob> jobs;
    std::vector<BisectionPlan> plans;
    std::vector<StepLimitMove> moves;
    for (const ConstraintSweep& sweep : constraint_sweeps(cell))
        for (double slew : {slews.front(), slews.back()}) {
            std::pair<double, double> point{slew, slew};
            BisectionPlan plan = constraint_plan(setup, sweep, {point}, chain_neighbours(1));
            plan.resolution = plan.width / 16384 * 1.001;
            for (double limit : all) {
                char name[200];
                std::snprintf(name, sizeof name, "%s/%s/%.0f ps/step %.1f ps", cell.name.c_str(), sweep.name().c_str(),
                              slew * 1e12, limit * 1e12);
                jobs.push_back(bisection_job(name, constraint_deck(setup, cell, sweep, {point}, plan, limit), plan));
                plans.push_back(plan);
            }
            for (double limit : limits)
                moves.push_back({sweep.name(), slew, limit, 0, 0});
        }
    auto results = runner.run(jobs);
    for (size_t j = 0; j < jobs.size(); ++j)
        if (!results[j].ok)
            fail(jobs[j].name + ": " + results[j].error);
    size_t per_point = all.size();
    for (size_t point = 0; point * per_point < jobs.size(); ++point) {
        double fine = read_bisection(results[point * per_point].lines, plans[point * per_point], jobs[point * per_point].name)
                          .at(0)
                          .answer;
        for (size_t m = 1; m < per_point; ++m) {
            size_t j = point * per_point + m;
            StepLimitMove& move = moves[point * limits.size() + m - 1];
            move.fine = fine;
            move.answer = read_bisection(results[j].lines, plans[j], jobs[j].name).at(0).answer;
        }
    }
    return moves;
}

double largest_holding_limit(const std::vector<StepLimitMove>& moves, double agreement)
{
    if (moves.empty())
        fail("no step limit was measured");
    std::map<double, bool> holds;
    for (const StepLimitMove& move : moves) {
        auto [entry, added] = holds.emplace(move.limit, true);
        entry->second = entry->second && std::fabs(move.move()) <= agreement;
    }
    double largest = 0;
    for (const auto& [limit, held] : holds)
        if (held)
            largest = std::max(largest, limit);
    return largest;
}

namespace {

// One sweep through its passes: the grid with its refinement checks, the step check, and the final
// unseen points.
struct SweepWork {
    ConstraintSweep sweep;
    bool pulse = false;
    std::vector<double> rows, columns;         // constrained-pin and clock slews; a pulse has rows only
    std::map<Point, double> answers;           // every point bisected at the sweep's step
    std::vector<Point> fresh;                  // the final unseen points
    std::vector<double> fresh_answers;
    double fine_answer = 0;
    double step = 0;                           // step limit of its grid, refinement and unseen decks
    bool moved = false;                        // the bisection step limit moved its fastest point
    long transients[4] = {0, 0, 0, 0};         // grid, refinement checks, unseen, fine step
    bool ok = true;

    std::vector<Point> grid() const
    {
        std::vector<Point> points;
        for (double a : rows)
            for (double b : (pulse ? std::vector<double>{a} : columns))
                points.emplace_back(a, b);
        return points;
    }
    std::vector<Point> checks() const
    {
        std::vector<Point> points;
        for (double a : fraction_points(rows, 0.37))
            for (double b : fraction_points(columns, 0.37))
                points.emplace_back(a, b);
        return points;
    }
};

enum Part { grid_part, check_part, unseen_part, step_part };

struct Bisection {
    SweepWork* work;
    Part part;
    std::vector<Point> points;
    std::vector<Neighbours> neighbours;
    std::string label;
};

// Table of one constraint edge from the largest answer of its cases at every point of the index
Table2D largest_table(const std::vector<SweepWork*>& cases)
{
    const SweepWork& first = *cases.front();
    Table2D table(first.rows, first.columns);
    for (size_t i = 0; i < first.rows.size(); ++i)
        for (size_t m = 0; m < first.columns.size(); ++m) {
            double value = 0;
            for (size_t c = 0; c < cases.size(); ++c) {
                double answer = cases[c]->answers.at({first.rows[i], first.columns[m]});
                value = c == 0 ? answer : std::max(value, answer);
            }
            table.values(i, m) = value;
        }
    return table;
}

}  // namespace

ConstraintModels characterize_constraints(const CharacterizeSetup& setup, const CellDescription& cell, SpiceRunner& runner,
                                          std::ostream& log)
{
    ConstraintModels models;
    std::vector<double> slews = constraint_slews(setup.slew_index);
    // a pulse-width table has one axis, so it takes the whole first slew index
    const std::vector<double>& pulse_slews = setup.slew_index;

    std::vector<SweepWork> works;
    for (const ConstraintSweep& sweep : constraint_sweeps(cell)) {
        SweepWork work;
        work.sweep = sweep;
        work.pulse = is_pulse(sweep.kind);
        work.rows = work.pulse ? pulse_slews : slews;
        if (!work.pulse)
            work.columns = slews;
        work.step = setup.grid.bisection_step_limit;
        works.push_back(work);
    }

    // every bisection of one round in one hand-over to the pool
    RunCounts total;
    auto bisect = [&](std::vector<Bisection> requests) {
        std::vector<SpiceJob> jobs;
        std::vector<BisectionPlan> plans;
        for (const Bisection& request : requests) {
            double step = request.part == step_part ? setup.grid.fine_step : request.work->step;
            BisectionPlan plan = constraint_plan(setup, request.work->sweep, request.points, request.neighbours);
            jobs.push_back(bisection_job(cell.name + "/" + request.work->sweep.name() + "/" + request.label,
                                         constraint_deck(setup, cell, request.work->sweep, request.points, plan, step), plan));
            plans.push_back(plan);
        }
        RunCounts counts;
        auto results = runner.run(jobs, &counts);
        total.transients_started += counts.transients_started;
        total.transients_cached += counts.transients_cached;
        for (size_t j = 0; j < jobs.size(); ++j) {
            Bisection& request = requests[j];
            SweepWork& work = *request.work;
            work.transients[request.part] += results[j].transients;
            if (!results[j].ok) {
                work.ok = false;
                models.errors.push_back(jobs[j].name + ": " + results[j].error);
                log << "FAILED " << jobs[j].name << ": " << results[j].error << "\n";
                continue;
            }
            auto points = read_bisection(results[j].lines, plans[j], jobs[j].name);
            for (size_t k = 0; k < points.size(); ++k) {
                if (request.part == step_part)
                    work.fine_answer = points[k].answer;
                else if (request.part == unseen_part)
                    work.fresh_answers.push_back(points[k].answer);
                else
                    work.answers[request.points[k]] = points[k].answer;
            }
        }
    };
    auto grid_requests = [&](SweepWork& work, std::vector<Bisection>& requests) {
        if (work.pulse) {
            requests.push_back({&work, grid_part, work.grid(), chain_neighbours(work.rows.size()), "grid"});
            for (double a : fraction_points(work.rows, 0.71))
                work.fresh.emplace_back(a, a);
            requests.push_back({&work, unseen_part, work.fresh, chain_neighbours(work.fresh.size()), "unseen"});
            return;
        }
        requests.push_back({&work, grid_part, work.grid(), table_neighbours(work.rows.size(), work.columns.size()), "grid"});
        requests.push_back({&work, check_part, work.checks(), table_neighbours(work.rows.size() - 1, work.columns.size() - 1),
                            "refine"});
    };

    // first pass: the grid, the checks at 0.37 of the way across (the final unseen points of a
    // pulse, whose index is the whole first slew index), and the fastest point at the fine step
    {
        std::vector<Bisection> requests;
        for (SweepWork& work : works) {
            grid_requests(work, requests);
            requests.push_back({&work, step_part, {work.grid().front()}, chain_neighbours(1), "fine step"});
        }
        bisect(requests);
    }

    // a sweep whose fastest point moves at the bisection's step limit takes the fine step throughout
    {
        std::vector<Bisection> requests;
        for (SweepWork& work : works) {
            if (!work.ok)
                continue;
            double change = work.answers.at(work.grid().front()) - work.fine_answer;
            if (std::fabs(change) <= setup.grid.step_agreement)
                continue;
            char line[300];
            std::snprintf(line, sizeof line,
                          "step %s %s: the %.2f ps step limit moves its fastest point by %+.2f ps, so it runs again at "
                          "the %.2f ps step\n",
                          cell.name.c_str(), work.sweep.name().c_str(), work.step * 1e12, change * 1e12,
                          setup.grid.fine_step * 1e12);
            log << line;
            work.moved = true;
            work.step = setup.grid.fine_step;
            work.answers.clear();
            work.fresh.clear();
            work.fresh_answers.clear();
            grid_requests(work, requests);
        }
        if (!requests.empty())
            bisect(requests);
    }

    // the cases of each constraint edge, which share their index
    std::vector<std::vector<SweepWork*>> groups;
    for (const CellConstraint& constraint : cell.constraints)
        for (bool rise : {true, false}) {
            std::vector<SweepWork*> cases;
            for (SweepWork& work : works)
                if (!work.pulse && group_of(work.sweep.kind) == constraint.type && work.sweep.pin == constraint.pin &&
                    work.sweep.rise == rise)
                    cases.push_back(&work);
            if (!cases.empty())
                groups.push_back(cases);
        }
    auto complete = [](const std::vector<SweepWork*>& cases) {
        for (const SweepWork* work : cases)
            if (!work->ok)
                return false;
        return true;
    };

    // refinement: a slew is added to an index wherever a check misses the bound
    std::vector<int> refinements(groups.size(), 0);
    std::vector<bool> settled(groups.size(), false);
    for (int pass = 1; pass <= setup.grid.refine_passes; ++pass) {
        std::vector<Bisection> requests;
        for (size_t g = 0; g < groups.size(); ++g) {
            std::vector<SweepWork*>& cases = groups[g];
            if (settled[g] || !complete(cases))
                continue;
            Table2D table = largest_table(cases);
            std::set<size_t> row_intervals, column_intervals;
            for (const Point& point : cases.front()->checks()) {
                double reference = 0;
                for (size_t c = 0; c < cases.size(); ++c)
                    reference = c == 0 ? cases[c]->answers.at(point) : std::max(reference, cases[c]->answers.at(point));
                if (!setup.bounds.constraint_unseen.holds(table.interpolate(point.first, point.second), reference)) {
                    row_intervals.insert(interval_of(cases.front()->rows, point.first, "slew"));
                    column_intervals.insert(interval_of(cases.front()->columns, point.second, "slew"));
                }
            }
            if (row_intervals.empty()) {
                settled[g] = true;
                continue;
            }
            refinements[g] += 1;
            for (SweepWork* work : cases) {
                work->rows = with_midpoints(work->rows, row_intervals);
                work->columns = with_midpoints(work->columns, column_intervals);
                // the new grid points and the new checks, each predicted from the point before it
                std::vector<Point> missing;
                for (const std::vector<Point>& points : {work->grid(), work->checks()})
                    for (const Point& point : points)
                        if (!work->answers.count(point) && std::find(missing.begin(), missing.end(), point) == missing.end())
                            missing.push_back(point);
                if (!missing.empty())
                    requests.push_back({work, check_part, missing, chain_neighbours(missing.size()),
                                        "refine" + std::to_string(pass)});
            }
            log << cell.name << " " << cases.front()->sweep.name() << ": pass " << pass << " adds "
                << row_intervals.size() << " " << cases.front()->sweep.pin << " slew and " << column_intervals.size()
                << " " << cases.front()->sweep.related << " slew points\n";
        }
        if (requests.empty())
            break;
        bisect(requests);
    }

    // final check at the 0.71 points of each finished index, which no grid saw
    {
        std::vector<Bisection> requests;
        for (SweepWork& work : works) {
            if (work.pulse || !work.ok)
                continue;
            std::vector<double> rows = fraction_points(work.rows, 0.71), columns = fraction_points(work.columns, 0.71);
            for (double a : rows)
                for (double b : columns)
                    work.fresh.emplace_back(a, b);
            requests.push_back({&work, unseen_part, work.fresh, table_neighbours(rows.size(), columns.size()), "unseen"});
        }
        bisect(requests);
    }
    models.transients_started = total.transients_started;
    models.transients_cached = total.transients_cached;

    auto print_row = [&](const std::string& label, const std::vector<double>& values) {
        log << "  " << label << ":";
        for (double value : values) {
            char number[32];
            std::snprintf(number, sizeof number, " %8.2f", value * 1e12);
            log << number;
        }
        log << "\n";
    };
    auto print_table = [&](const std::string& title, const Table2D& values) {
        log << title;
        print_row("slew", values.index_2);
        for (size_t i = 0; i < values.index_1.size(); ++i) {
            std::vector<double> row;
            for (size_t m = 0; m < values.index_2.size(); ++m)
                row.push_back(values.values(i, m));
            char label[32];
            std::snprintf(label, sizeof label, "%6.1f", values.index_1[i] * 1e12);
            print_row(label, row);
        }
    };
    auto report = [&](const std::string& what, const Worst& worst) {
        char line[400];
        std::snprintf(line, sizeof line, "unseen %s %s: worst %.3f ps of allowed %.3f ps at %s (table %.2f ps, fresh %.2f ps) -> %s\n",
                      cell.name.c_str(), what.c_str(), worst.error * 1e12, worst.allowed * 1e12, worst.at.where.c_str(),
                      worst.at.model * 1e12, worst.at.reference * 1e12, worst.holds() ? "ok" : "MISS");
        log << line;
        if (!worst.holds())
            models.misses.push_back(what + " misses at " + worst.at.where + " by " + picoseconds(worst.error) + " against " +
                                    picoseconds(worst.allowed));
    };

    // the fastest point against the fine step, and the transients
    auto report_sweep = [&](const SweepWork& work) {
        double change = work.answers.at(work.grid().front()) - work.fine_answer;
        bool holds = std::fabs(change) <= setup.grid.step_agreement;
        char line[400];
        std::snprintf(line, sizeof line,
                      "step %s %s at slews %.2f ps and %.2f ps: %.2f ps at the %.2f ps step limit, %.2f ps at %.2f ps, "
                      "change %+.2f ps of allowed %.2f ps -> %s\n",
                      cell.name.c_str(), work.sweep.name().c_str(), work.grid().front().first * 1e12,
                      work.grid().front().second * 1e12, work.answers.at(work.grid().front()) * 1e12, work.step * 1e12,
                      work.fine_answer * 1e12, setup.grid.fine_step * 1e12, change * 1e12, setup.grid.step_agreement * 1e12,
                      holds ? "ok" : "MISS");
        log << line;
        if (!holds)
            models.misses.push_back(work.sweep.name() + ": the " + picoseconds(setup.grid.fine_step) +
                                    " step moves its fastest point by " + picoseconds(change) + " against " +
                                    picoseconds(setup.grid.step_agreement));
        log << "transients " << cell.name << " " << work.sweep.name() << ": " << work.transients[grid_part] << " grid ("
            << work.grid().size() << " points";
        if (!work.pulse)
            log << "), " << work.transients[check_part] << " refinement checks (" << work.answers.size() - work.grid().size()
                << " points";
        log << "), " << work.transients[unseen_part] << " unseen (" << work.fresh.size() << " points), "
            << work.transients[step_part] << " fine step" << (work.moved ? ", every deck at the fine step" : "") << "\n";
    };

    for (size_t g = 0; g < groups.size(); ++g) {
        const std::vector<SweepWork*>& cases = groups[g];
        if (!complete(cases))
            continue;
        const ConstraintSweep& sweep = cases.front()->sweep;
        ConstraintTable table;
        for (const CellConstraint& constraint : cell.constraints)
            if (constraint.type == group_of(sweep.kind) && constraint.pin == sweep.pin)
                table.constraint = constraint;
        table.edge = sweep.rise ? "rise_constraint" : "fall_constraint";
        table.table = largest_table(cases);
        std::string what = table.constraint.type + " " + table.constraint.pin + " " + table.edge;
        table.table.check_shape(what);
        std::vector<UnseenPoint> fresh;
        for (size_t i = 0; i < cases.front()->fresh.size(); ++i) {
            double value = 0;
            for (size_t c = 0; c < cases.size(); ++c) {
                if (cases[c]->fresh_answers.size() != cases.front()->fresh.size())
                    fail(cell.name + " " + cases[c]->sweep.name() + ": its unseen points differ from its cases'");
                value = c == 0 ? cases[c]->fresh_answers[i] : std::max(value, cases[c]->fresh_answers[i]);
            }
            fresh.push_back({cases.front()->fresh[i].first, cases.front()->fresh[i].second, value});
        }
        table.unseen = unseen_worst(table.table, fresh, setup.bounds.constraint_unseen, what);

        if (cases.size() > 1)
            for (SweepWork* work : cases)
                print_table("constraint case " + cell.name + " " + work->sweep.name() + " in ps\n", largest_table({work}));
        print_table("constraint " + cell.name + " " + what + " in ps, rows " + table.constraint.pin + " slew, columns " +
                        table.constraint.related + " slew" + (cases.size() > 1 ? ", the largest of its cases" : "") +
                        (refinements[g] > 0 ? ", refined " + std::to_string(refinements[g]) + " times" : "") + "\n",
                    table.table);
        report(what, table.unseen);
        for (const SweepWork* work : cases)
            report_sweep(*work);
        models.tables.push_back(table);
    }

    for (const CellPulse& pulse : cell.pulses) {
        std::vector<std::vector<double>> grid_cases, fresh_cases;
        bool whole = true;
        for (const SweepWork& work : works) {
            bool high = work.sweep.kind == SweepKind::clock_high;
            if (!work.pulse || work.sweep.pin != pulse.pin || (high != (pulse.level == "high")))
                continue;
            if (!work.ok) {
                whole = false;
                continue;
            }
            std::vector<double> widths;
            for (const Point& point : work.grid())
                widths.push_back(work.answers.at(point));
            grid_cases.push_back(widths);
            fresh_cases.push_back(work.fresh_answers);
            log << "pulse case " << cell.name << " " << work.sweep.name() << " in ps\n";
            print_row("slew", pulse_slews);
            print_row("width", widths);
            report_sweep(work);
        }
        if (!whole || grid_cases.empty())
            continue;
        PulseTable table;
        table.pulse = pulse;
        table.edge = pulse.level == "high" ? "rise_constraint" : "fall_constraint";
        table.slews = pulse_slews;
        table.widths = widest(grid_cases);
        std::vector<double> fresh_widths = widest(fresh_cases);
        std::vector<double> pulse_unseen = fraction_points(pulse_slews, 0.71);
        std::vector<UnseenPoint> fresh;
        for (size_t i = 0; i < pulse_unseen.size(); ++i)
            fresh.push_back({pulse_unseen[i], pulse_unseen[i], fresh_widths.at(i)});
        std::string what = "min_pulse_width " + pulse.pin + " " + table.edge;
        table.unseen = unseen_worst_1d(table.slews, table.widths, fresh, setup.bounds.constraint_unseen, what);
        log << "constraint " << cell.name << " " << what << " in ps, the wider of its data cases\n";
        print_row("slew", pulse_slews);
        print_row("width", table.widths);
        report(what, table.unseen);
        models.pulses.push_back(table);
    }

    log << "constraints " << cell.name << ": " << models.transients_started << " transients started, "
        << models.transients_cached << " from the cache\n";
    return models;
}

}  // namespace headtail
