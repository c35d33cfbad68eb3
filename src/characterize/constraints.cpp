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
const double width = 0.5e-9;        // bracket, 0.49 ps after 10 halvings
const int iterations = 10;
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
        add_edge(clock, "tedge", "trk", "0", "{vdd}");
        s.data = "{vdd}";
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
        s.data = "{vdd}";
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
    switch (kind) {
    case SweepKind::clock_high: return "min_pulse_width " + pin + " high, Q " + (rise ? "rise" : "fall");
    case SweepKind::clock_low: return "min_pulse_width " + pin + " low, Q " + (rise ? "rise" : "fall");
    case SweepKind::clear_low: return "min_pulse_width " + pin + " low";
    default: return group_of(kind) + " " + pin + " " + (rise ? "rise" : "fall");
    }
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
int bisection_iterations() { return iterations; }

// Each kind of constraint of sg13g2_dfrbp_1 lies inside one half-nanosecond bracket at every slew
// of the index, with 100 ps or more to spare at its extremes in run
// constraints-full-5ef2526004-20261222 (setup 20 to 246 ps, hold -127 to 58 ps, recovery 66 to
// 240 ps, removal -209 to -51 ps, pulse widths 71 to 247 ps). A deck whose bracket misses an
// answer fails.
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
    std::vector<ConstraintSweep> sweeps;
    for (const CellConstraint& constraint : cell.constraints) {
        if (constraint.related != roles.clock)
            fail_at(cell.path, 0, constraint.type + " of " + constraint.pin + " is not against the clock " + roles.clock);
        if ((constraint.type == "setup_rising" || constraint.type == "hold_rising") && constraint.pin == roles.data) {
            SweepKind kind = constraint.type == "setup_rising" ? SweepKind::setup : SweepKind::hold;
            sweeps.push_back({kind, constraint.pin, constraint.related, true});
            sweeps.push_back({kind, constraint.pin, constraint.related, false});
        } else if ((constraint.type == "recovery_rising" || constraint.type == "removal_rising") &&
                   !roles.clear.empty() && constraint.pin == roles.clear) {
            SweepKind kind = constraint.type == "recovery_rising" ? SweepKind::recovery : SweepKind::removal;
            sweeps.push_back({kind, constraint.pin, constraint.related, true});
        } else {
            fail_at(cell.path, 0, "no stimulus for " + constraint.type + " of pin " + constraint.pin);
        }
    }
    for (const CellPulse& pulse : cell.pulses) {
        if (pulse.pin == roles.clock && (pulse.level == "high" || pulse.level == "low")) {
            SweepKind kind = pulse.level == "high" ? SweepKind::clock_high : SweepKind::clock_low;
            sweeps.push_back({kind, pulse.pin, roles.clock, true});
            sweeps.push_back({kind, pulse.pin, roles.clock, false});
        } else if (!roles.clear.empty() && pulse.pin == roles.clear && pulse.level == "low") {
            sweeps.push_back({SweepKind::clear_low, pulse.pin, roles.clock, false});
        } else {
            fail_at(cell.path, 0, "no stimulus for a " + pulse.level + " pulse of pin " + pulse.pin);
        }
    }
    return sweeps;
}

std::string bisection_control(const std::string& decks, const BisectionPlan& plan, const std::vector<Point>& slews,
                              const BisectionParts& parts)
{
    if (slews.empty() || slews.size() != plan.lows.size())
        fail("a bisection deck needs one bracket for each of its points");
    if (!(plan.width > 0) || plan.width > 1e-9 * (1 + 1e-12))
        fail("a bracket must be wider than 0 and at most 1 ns, not " + picoseconds(plan.width));
    if (plan.iterations < 1)
        fail("a bisection needs at least one iteration");
    std::vector<double> constrained, clock;
    for (const auto& [a, b] : slews) {
        constrained.push_back(a);
        clock.push_back(b);
    }
    const Criterion& c = plan.criterion;
    std::map<std::string, std::string> values{
        {"constrained_slews", spice_list(constrained)},
        {"clock_slews", spice_list(clock)},
        {"bracket_lows", spice_list(plan.lows)},
        {"points", std::to_string(slews.size())},
        {"iterations", std::to_string(plan.iterations)},
        {"bracket_width", spice_number(plan.width)},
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

BisectionPlan constraint_plan(const CharacterizeSetup& setup, const ConstraintSweep& sweep, const std::vector<Point>& points)
{
    BisectionPlan plan;
    for (const auto& [constrained, clock] : points)
        plan.lows.push_back(bracket_low(sweep.kind, constrained, clock));
    plan.width = width;
    plan.iterations = iterations;
    plan.reference_x = reference_x(sweep.kind);
    plan.criterion = criterion_of(sweep, setup.vdd);
    return plan;
}

std::string constraint_deck(const CharacterizeSetup& setup, const CellDescription& cell, const ConstraintSweep& sweep,
                            const std::vector<Point>& points)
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

    // pins to nodes
    std::map<std::string, std::string> nodes{{cell.power, "vdd"}, {cell.ground, "vss"}};
    std::string ties;
    for (const CellPin& pin : cell.pins) {
        if (pin.name == roles.clock)
            nodes[pin.name] = "clk";
        else if (pin.name == roles.data)
            nodes[pin.name] = "data";
        else if (!roles.clear.empty() && pin.name == roles.clear)
            nodes[pin.name] = "clear";
        else if (pin.direction == "output")
            nodes[pin.name] = pin.function == cell.ff->state ? "q" : (pin.function == cell.ff->state_inverted ? "qn" : "");
        else {
            nodes[pin.name] = "tie_" + pin.name;
            ties += "vtie_" + pin.name + " tie_" + pin.name + " 0 " + spice_number(roles.ties.at(pin.name) * setup.vdd) + "\n";
        }
        if (nodes[pin.name].empty())
            fail_at(cell.path, 0, "output " + pin.name + " is neither the ff state nor its inverse");
    }
    bool has_q = false, has_qn = false;
    for (const auto& [pin, node] : nodes) {
        has_q = has_q || node == "q";
        has_qn = has_qn || node == "qn";
    }
    if (!has_q || !has_qn)
        fail_at(cell.path, 0, cell.name + " needs outputs for both the ff state and its inverse");
    std::string instance = "xdut";
    for (const std::string& port : read_subckt_ports(setup.kit.stdcell_spice(), cell.name)) {
        auto node = nodes.find(port);
        if (node == nodes.end())
            fail("port " + port + " of " + cell.name + " in the kit's SPICE is not in " + cell.path);
        instance += " " + node->second;
    }
    instance += " " + cell.name;

    Stimulus stimulus = stimulus_of(sweep);
    BisectionPlan plan = constraint_plan(setup, sweep, points);
    const Criterion& c = plan.criterion;
    double step_limit = setup.grid.step_limit;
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
        "  * maximum step: a tenth of the fastest ramp, at most the step limit\n"
        "  let trmax = trc\n"
        "  let tmax = trc / 10\n"
        "  if trk gt trc\n"
        "    let trmax = trk\n"
        "  else\n"
        "    let tmax = trk / 10\n"
        "  end\n"
        "  if tmax gt " + spice_number(step_limit) + "\n"
        "    let tmax = " + spice_number(step_limit) + "\n"
        "  end\n"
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
    case SweepKind::setup: what = "the time from D's edge to the clock edge"; break;
    case SweepKind::hold: what = "the time from the clock edge to D's late edge"; break;
    case SweepKind::recovery: what = "the time from the release of the clear to the clock edge"; break;
    case SweepKind::removal: what = "the time from the clock edge to the release of the clear"; break;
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
        {"load", spice_number(setup.load_index.front())},
        {"bisection", bisection_control(setup.decks, plan, points, parts)},
    });
    return render_template_file(setup.decks + "/constraint.sp", values);
}

std::vector<BisectionPoint> read_bisection(const std::string& lines, const BisectionPlan& plan, const std::string& source)
{
    const Criterion& c = plan.criterion;
    const int trials = plan.iterations + 3;
    const int points = static_cast<int>(plan.lows.size());
    std::vector<RecordForm> forms{
        {"try", 2, {{"x", "qpre", "qend", "qext", "pass"}, {"x", "qpre", "qend", "qext", "delay", "settle", "pass"}}},
        {"answer", 1, {{"x"}}},
    };
    auto records = parse_records(lines, "HC", forms, source);

    std::vector<std::vector<std::optional<Trial>>> tried(points, std::vector<std::optional<Trial>>(trials));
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
        if (n >= trials)
            fail_at(source, record.line, "point " + std::to_string(k) + " has a trial " + std::to_string(n) + " past its " +
                                             std::to_string(trials) + " trials");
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

    std::vector<BisectionPoint> result(points);
    for (int k = 0; k < points; ++k) {
        std::string point = "point " + std::to_string(k);
        int count = 0;
        for (const auto& trial : tried[k])
            count += trial ? 1 : 0;
        if (count != trials)
            fail_at(source, 0, point + " has " + std::to_string(count) + " of its " + std::to_string(trials) + " trials");
        if (!answers[k])
            fail_at(source, 0, point + " has no answer");

        double lo = plan.lows[k], hi = lo + plan.width;
        double xpass = hi, xfail = lo;
        double dref = 0;
        for (int n = 0; n < trials; ++n) {
            const Trial& trial = *tried[k][n];
            std::string where = point + " trial " + std::to_string(n);
            double expected = n == 0 ? plan.reference_x : n == 1 ? hi : n == 2 ? lo : 0.5 * (xpass + xfail);
            if (!same_x(trial.x, expected))
                fail_at(source, 0, where + " ran at x = " + picoseconds(trial.x) + ", but the bisection puts it at " + picoseconds(expected));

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

            if (n == 0) {
                if (!trial.pass)
                    fail_at(source, 0, point + ": the reference at x = " + picoseconds(trial.x) + " fails its own criterion");
                if (c.timed)
                    dref = trial.delay;
            } else if (n == 1 && !trial.pass) {
                fail_at(source, 0, point + ": the bracket " + picoseconds(lo) + " to " + picoseconds(hi) +
                                       " does not hold the answer, its pass end fails");
            } else if (n == 2 && trial.pass) {
                fail_at(source, 0, point + ": the bracket " + picoseconds(lo) + " to " + picoseconds(hi) +
                                       " does not hold the answer, its fail end passes");
            } else if (n >= 3) {
                (trial.pass ? xpass : xfail) = expected;
            }
            result[k].trials.push_back(trial);
        }
        if (!same_x(answers[k]->first, xpass))
            fail_at(source, answers[k]->second, point + " answers " + picoseconds(answers[k]->first) +
                                                    ", which is not its last passing x, " + picoseconds(xpass));
        result[k].answer = xpass;
        result[k].failing = xfail;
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

ConstraintModels characterize_constraints(const CharacterizeSetup& setup, const CellDescription& cell, SpiceRunner& runner,
                                          std::ostream& log)
{
    ConstraintModels models;
    std::vector<double> slews = constraint_slews(setup.slew_index);
    std::vector<double> unseen = fraction_points(slews, 0.71);
    std::vector<ConstraintSweep> sweeps = constraint_sweeps(cell);

    // a pulse-width table has one axis, so it takes the whole first slew index
    const std::vector<double>& pulse_slews = setup.slew_index;
    std::vector<double> pulse_unseen = fraction_points(pulse_slews, 0.71);

    // one deck for the grid and one for the unseen points of every sweep
    struct Work {
        ConstraintSweep sweep;
        std::vector<Point> grid, fresh;
        std::vector<double> grid_answers, fresh_answers;
        bool ok = true;
    };
    std::vector<Work> works;
    std::vector<SpiceJob> jobs;
    std::vector<BisectionPlan> plans;
    for (const ConstraintSweep& sweep : sweeps) {
        Work work;
        work.sweep = sweep;
        if (is_pulse(sweep.kind)) {
            for (double a : pulse_slews)
                work.grid.emplace_back(a, a);
            for (double a : pulse_unseen)
                work.fresh.emplace_back(a, a);
        } else {
            for (double a : slews)
                for (double b : slews)
                    work.grid.emplace_back(a, b);
            for (double a : unseen)
                for (double b : unseen)
                    work.fresh.emplace_back(a, b);
        }
        for (int part = 0; part < 2; ++part) {
            const std::vector<Point>& points = part == 0 ? work.grid : work.fresh;
            BisectionPlan plan = constraint_plan(setup, sweep, points);
            SpiceJob job;
            job.name = cell.name + "/" + sweep.name() + (part == 0 ? "/grid" : "/unseen");
            job.tag = "HC";
            job.deck = constraint_deck(setup, cell, sweep, points);
            job.points = static_cast<int>(points.size());
            job.transients = job.points * (plan.iterations + 3);
            job.check = [plan](const std::string& lines, const std::string& source) { read_bisection(lines, plan, source); };
            job.refuse = {"Warning", "warning"};
            jobs.push_back(job);
            plans.push_back(plan);
        }
        works.push_back(work);
    }

    RunCounts before = runner.counts();
    auto results = runner.run(jobs);
    models.transients_started = runner.counts().transients_started - before.transients_started;
    models.transients_cached = runner.counts().transients_cached - before.transients_cached;
    for (size_t j = 0; j < jobs.size(); ++j) {
        Work& work = works[j / 2];
        if (!results[j].ok) {
            work.ok = false;
            models.errors.push_back(jobs[j].name + ": " + results[j].error);
            log << "FAILED " << jobs[j].name << ": " << results[j].error << "\n";
            continue;
        }
        auto points = read_bisection(results[j].lines, plans[j], jobs[j].name);
        auto& answers = j % 2 == 0 ? work.grid_answers : work.fresh_answers;
        for (const BisectionPoint& point : points)
            answers.push_back(point.answer);
    }

    auto print_row = [&](const std::string& label, const std::vector<double>& values) {
        log << "  " << label << ":";
        for (double value : values) {
            char number[32];
            std::snprintf(number, sizeof number, " %8.2f", value * 1e12);
            log << number;
        }
        log << "\n";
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

    for (const CellConstraint& constraint : cell.constraints)
        for (const Work& work : works) {
            if (group_of(work.sweep.kind) != constraint.type || work.sweep.pin != constraint.pin || !work.ok)
                continue;
            ConstraintTable table;
            table.constraint = constraint;
            table.edge = work.sweep.rise ? "rise_constraint" : "fall_constraint";
            table.table = Table2D(slews, slews);
            for (size_t i = 0; i < slews.size(); ++i)
                for (size_t m = 0; m < slews.size(); ++m)
                    table.table.values(i, m) = work.grid_answers[i * slews.size() + m];
            std::string what = constraint.type + " " + constraint.pin + " " + table.edge;
            table.table.check_shape(what);
            std::vector<UnseenPoint> fresh;
            for (size_t i = 0; i < work.fresh.size(); ++i)
                fresh.push_back({work.fresh[i].first, work.fresh[i].second, work.fresh_answers[i]});
            table.unseen = unseen_worst(table.table, fresh, setup.bounds.constraint_unseen, what);

            log << "constraint " << cell.name << " " << what << " in ps, rows " << constraint.pin << " slew, columns "
                << constraint.related << " slew\n";
            std::vector<double> header(slews);
            print_row("slew", header);
            for (size_t i = 0; i < slews.size(); ++i) {
                std::vector<double> row;
                for (size_t m = 0; m < slews.size(); ++m)
                    row.push_back(table.table.values(i, m));
                char label[32];
                std::snprintf(label, sizeof label, "%6.1f", slews[i] * 1e12);
                print_row(label, row);
            }
            report(what, table.unseen);
            models.tables.push_back(table);
        }

    for (const CellPulse& pulse : cell.pulses) {
        std::vector<std::vector<double>> grid_cases, fresh_cases;
        bool complete = true;
        for (const Work& work : works) {
            bool high = work.sweep.kind == SweepKind::clock_high;
            if (!is_pulse(work.sweep.kind) || work.sweep.pin != pulse.pin || (high != (pulse.level == "high")))
                continue;
            if (!work.ok) {
                complete = false;
                continue;
            }
            grid_cases.push_back(work.grid_answers);
            fresh_cases.push_back(work.fresh_answers);
            log << "pulse case " << cell.name << " " << work.sweep.name() << " in ps\n";
            print_row("slew", pulse_slews);
            print_row("width", work.grid_answers);
        }
        if (!complete || grid_cases.empty())
            continue;
        PulseTable table;
        table.pulse = pulse;
        table.edge = pulse.level == "high" ? "rise_constraint" : "fall_constraint";
        table.slews = pulse_slews;
        table.widths = widest(grid_cases);
        std::vector<double> fresh_widths = widest(fresh_cases);
        std::vector<UnseenPoint> fresh;
        for (size_t i = 0; i < pulse_unseen.size(); ++i)
            fresh.push_back({pulse_unseen[i], pulse_unseen[i], fresh_widths[i]});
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
