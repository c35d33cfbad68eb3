#include "path/setup.hpp"

#include "kit/error.hpp"
#include "path/deck.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"

#include <cmath>
#include <cstdio>
#include <optional>

namespace headtail {

namespace {

// simulated after the capture edge, as in the characteriser's constraint decks
constexpr double settle = 1e-9;
// the arrival run ends this long after the launch edge, with the capture pin settled
constexpr double arrival_window = 1e-9;

std::string volts_text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.3f V", value);
    return buffer;
}

std::string group_name(const Path& first, int segments)
{
    return first.launch + "/" + first.driver + "/" +
           (first.twin ? std::string("twin") : first.wire.family + "/" + std::to_string(segments) + "_segments") +
           "/" + first.capture;
}

}  // namespace

std::vector<std::string> path_setup_arrival_keys()
{
    return {"segments", "rseg", "cseg", "state", "clk", "clklo", "clkhi", "pin", "pinlo", "pinhi", "pindir", "pinend"};
}

BisectionPlan path_setup_plan(const CharacterizeSetup& setup, size_t points, bool rising)
{
    ConstraintSweep sweep{SweepKind::setup, "D", "CLK", rising};
    std::vector<std::pair<double, double>> slews(points, {0, 0});
    return constraint_plan(setup, sweep, slews, chain_neighbours(points));
}

std::string path_setup_deck(const CharacterizeSetup& setup, const std::vector<Path>& paths, double clock_slew,
                            int segments, bool rising)
{
    const LibertyHeader& header = setup.header;
    // the capture edge is placed by the capture pin's 50% crossing
    if (header.delay_threshold_rise() != 0.5 || header.delay_threshold_fall() != 0.5)
        fail("path setup decks need 50% delay thresholds");
    double vdd = setup.vdd;
    auto values = path_circuit_values(setup, paths, clock_slew, segments, "cclk");
    BisectionPlan plan = path_setup_plan(setup, paths.size(), rising);
    const Criterion& c = plan.criterion;
    std::string print_step = values.at("print_step");
    std::string max_step = values.at("max_step");
    double vpin = (rising ? header.delay_threshold_rise() : header.delay_threshold_fall()) * vdd;
    double vpin_lower = (rising ? header.slew_lower_rise() : header.slew_lower_fall()) * vdd;
    double vpin_upper = (rising ? header.slew_upper_rise() : header.slew_upper_fall()) * vdd;
    double vhalf = (rising ? header.output_threshold_rise() : header.output_threshold_fall()) * vdd;
    double vsettled = rising ? vdd - c.vband : c.vband;

    BisectionParts parts;
    parts.declarations =
        "compose pt_rseg values " + values.at("rsegs") + " 0\n"
        "compose pt_cseg values " + values.at("csegs") + " 0\n"
        "let r = 0\nlet c = 0\n"
        "let tr = " + values.at("clock_ramp") + "\n"
        "let tl = " + values.at("t1") + " + tr / 2 + " + (rising ? "3n" : "6n") + "\n"
        "let ta = tl - tr / 2\n"
        "let tlate = tl + " + spice_number(arrival_window) + "\n"
        "let tend = tlate - " + print_step + "\n"
        "let tdata = 0\nlet tc = 0\nlet tedge = 0\nlet tpre = 0\nlet tstop = 0\nlet tlast = 0";
    parts.point =
        "  * wire of this point\n"
        "  let r = pt_rseg[k]\n"
        "  let c = pt_cseg[k]\n"
        "  alterparam rseg = $&r\n"
        "  alterparam cseg = $&c\n"
        "\n"
        "  * arrival at the capture pin, with the capture edge 2 ns past the end of this transient. The\n"
        "  * crossings are named apart from the nodes, because v(pin) would read a vector named pin.\n"
        "  alterparam tdata = $&tlate\n"
        "  alterparam x = " + spice_number(plan.reference_x) + "\n"
        "  reset\n"
        "  tran " + print_step + " $&tlate 0 " + max_step + "\n"
        "  meas tran state find v(lq) at=$&ta\n"
        "  meas tran tclk when v(clk)=" + spice_number(header.delay_threshold_rise() * vdd) + " cross=1 td=$&ta\n"
        "  meas tran tclklo when v(clk)=" + spice_number(header.slew_lower_rise() * vdd) + " cross=1 td=$&ta\n"
        "  meas tran tclkhi when v(clk)=" + spice_number(header.slew_upper_rise() * vdd) + " cross=1 td=$&ta\n"
        "  meas tran tpin when v(pin)=" + spice_number(vpin) + " cross=1 td=$&ta\n"
        "  meas tran tpinlo when v(pin)=" + spice_number(vpin_lower) + " cross=1 td=$&ta\n"
        "  meas tran tpinhi when v(pin)=" + spice_number(vpin_upper) + " cross=1 td=$&ta\n"
        "  let pinafter = tpin + 1e-12\n"
        "  meas tran pinnext find v(pin) at=$&pinafter\n"
        "  meas tran pinend find v(pin) at=$&tend\n"
        "  let pindir = 2 * (pinnext gt " + spice_number(vpin) + ") - 1\n"
        "  echo \"HP arrival $&k segments=" + values.at("segments") + " rseg=$&r cseg=$&c state=$&state clk=$&tclk clklo=$&tclklo clkhi=$&tclkhi pin=$&tpin "
        "pinlo=$&tpinlo pinhi=$&tpinhi pindir=$&pindir pinend=$&pinend\"\n"
        "\n"
        "  * every capture edge of the bisection follows the capture pin's crossing by x\n"
        "  let tdata = tpin\n"
        "  alterparam tdata = $&tdata\n"
        "  let tpre = tdata + wlo - tr / 2\n"
        "  destroy all";
    parts.transient =
        "    alterparam x = $&x\n"
        "    reset\n"
        "    let tc = tdata + x\n"
        "    let tedge = tc - tr / 2\n"
        "    let tstop = tc + tr + " + spice_number(settle) + "\n"
        "    let tlast = tstop - " + print_step + "\n"
        "    tran " + print_step + " $&tstop 0 " + max_step + "\n"
        "    meas tran qpre find v(cq) at=$&tedge\n"
        "    meas tran qend find v(cq) at=$&tlast";
    parts.extreme = std::string("      meas tran qext ") + (rising ? "min" : "max") + " v(cq) from=$&twin to=$&tlast";
    parts.crossings =
        "      meas tran tq when v(cq)=" + spice_number(vhalf) + " cross=last td=$&tedge\n"
        "      meas tran tb when v(cq)=" + spice_number(vsettled) + " cross=1 td=$&tedge\n"
        "      let delay = tq - tc\n"
        "      let settle = tb - tc";

    // the deck's D slew is the wire's own, so both slew slots of a point carry the clock slew
    std::vector<std::pair<double, double>> slews(paths.size(), {clock_slew, clock_slew});
    values.insert({
        {"edge", rising ? "rising" : "falling"},
        {"launch_edge", rising ? "{tl1}" : "{tl2}"},
        {"reference_x", spice_number(plan.reference_x)},
        {"bisection", bisection_control(setup.decks, plan, slews, parts)},
    });
    return render_template_file(setup.decks + "/path_setup.sp", values);
}

std::vector<PathSetup> read_path_setup(const std::string& lines, const BisectionPlan& plan,
                                       const LibertyHeader& header, double vdd, const std::vector<Path>& paths,
                                       bool rising, const std::string& source)
{
    if (plan.lows.size() != paths.size())
        fail(source + ": the plan has " + std::to_string(plan.lows.size()) + " points for " +
             std::to_string(paths.size()) + " paths");
    std::vector<BisectionPoint> points = read_bisection(lines, plan, source);

    std::vector<std::optional<TaggedRecord>> arrivals(paths.size());
    for (const TaggedRecord& record :
         parse_records(lines, "HP", {{"arrival", 1, {path_setup_arrival_keys()}}}, source)) {
        size_t k = static_cast<size_t>(record.indexes[0]);
        if (k >= paths.size())
            fail_at(source, record.line, "arrival of point " + std::to_string(k) + ", which the deck does not hold");
        if (arrivals[k])
            fail_at(source, record.line, "point " + std::to_string(k) + " has a second arrival");
        arrivals[k] = record;
    }

    double derate = header.slew_derate();
    std::vector<PathSetup> result;
    for (size_t k = 0; k < paths.size(); ++k) {
        const Path& path = paths[k];
        std::string where = source + ": path " + path.name() + ", " + (rising ? "rising" : "falling") + " launch: ";
        if (!arrivals[k])
            fail(where + "no arrival line");
        const TaggedRecord& line = *arrivals[k];

        // the line belongs to this path
        double segments = line.at("segments");
        double resistance = line.at("rseg") * segments;
        double capacitance = line.at("cseg") * segments;
        bool matches = path.twin ? segments == 0 && line.at("rseg") == 0 && line.at("cseg") == 0
                                 : segments >= 1 &&
                                       std::fabs(resistance - path.wire.resistance) <= 1e-4 * path.wire.resistance &&
                                       std::fabs(capacitance - path.wire.capacitance) <= 1e-4 * path.wire.capacitance;
        if (!matches)
            fail(where + "the simulated wire does not match the path's wire");

        double old = rising ? 0 : vdd;
        double state = line.at("state");
        if (std::fabs(state - old) > 0.1 * vdd)
            fail(where + "the launch flop's " + path.launch_pins.output + " pin is at " + volts_text(state) +
                 " before the launch edge, not at the old value " + volts_text(old));
        if (line.at("pindir") != (rising ? 1 : -1))
            fail(where + "the capture pin crosses against the launch, so its setup is not searched");
        double end = line.at("pinend");
        if (std::fabs(end - (vdd - old)) > 0.01 * vdd)
            fail(where + "the capture pin is at " + volts_text(end) + " at the end of the arrival run, not within 1% "
                 "of the new rail");

        PathSetup figures;
        figures.clock = line.at("clk");
        figures.arrival = line.at("pin") - figures.clock;
        figures.d_slew = std::fabs(line.at("pinhi") - line.at("pinlo")) * derate;
        figures.clock_slew = std::fabs(line.at("clkhi") - line.at("clklo")) * derate;
        figures.setup = points[k].answer;
        figures.failing = points[k].failing;
        figures.reference_delay = points[k].trials.at(0).delay;
        if (!(figures.arrival > 0) || !(figures.d_slew > 0) || !(figures.clock_slew > 0))
            fail(where + "the arrival or a slew is not positive");
        result.push_back(figures);
    }
    return result;
}

PathSetupJobs path_setup_jobs(const CharacterizeSetup& setup, const std::vector<Path>& paths, double clock_slew,
                              int segments)
{
    PathSetupJobs result;
    LibertyHeader header = setup.header;
    double vdd = setup.vdd;
    for (const std::vector<Path>& group : path_deck_groups(paths))
        for (bool rising : {true, false}) {
            BisectionPlan plan = path_setup_plan(setup, group.size(), rising);
            SpiceJob job = bisection_job("setup/" + std::string(rising ? "rise/" : "fall/") +
                                             group_name(group.front(), segments),
                                         path_setup_deck(setup, group, clock_slew, segments, rising), plan);
            job.record_tag = "HP";
            // an arrival run before each point's search
            int points = job.points;
            job.transients += points;
            job.count = [points](const std::string& lines) { return counted_trials(lines) + points; };
            job.check = [plan, header, vdd, group, rising](const std::string& lines, const std::string& source) {
                read_path_setup(lines, plan, header, vdd, group, rising, source);
            };
            job.refuse = {"Warning", "warning"};
            result.jobs.push_back(job);
            result.paths.push_back(group);
            result.rising.push_back(rising);
            result.plans.push_back(plan);
        }
    return result;
}

}  // namespace headtail
