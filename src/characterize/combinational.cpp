#include "characterize/combinational.hpp"

#include "characterize/grid.hpp"
#include "characterize/pin_capacitance.hpp"
#include "characterize/sequential.hpp"
#include "characterize/step_check.hpp"
#include "kit/error.hpp"
#include "kit/lef.hpp"
#include "kit/spice_ports.hpp"
#include "spice/deck.hpp"
#include "spice/instance.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

namespace headtail {

namespace {

using Point = std::pair<double, double>;

std::string where_of(const std::string& cell, double slew, double load)
{
    char buffer[160];
    std::snprintf(buffer, sizeof buffer, "%s slew %.2f ps load %.3f fF", cell.c_str(), slew * 1e12, load * 1e15);
    return buffer;
}

}  // namespace

std::vector<std::string> comb_sweep_keys()
{
    return {"slew", "load", "t1",  "t2",    "tstop", "in1",  "out1", "lo1", "hi1", "vbegin", "vend1", "qdd1",
            "qin1", "idd0", "idd1", "in2", "out2",  "lo2",  "hi2",  "vend2", "qdd2", "qin2", "idd2",
            "qlo1", "qhi1", "qlo2", "qhi2", "inlo1", "inhi1", "qslew1", "inhi2", "inlo2", "qslew2"};
}

std::string comb_sweep_deck(const CharacterizeSetup& setup, const CellDescription& cell, const CellArc& arc,
                            const std::vector<Point>& points, double step_limit, int wave_samples)
{
    const LibertyHeader& header = setup.header;
    double vdd = setup.vdd;
    bool positive = arc.sense == "positive_unate";

    std::map<std::string, std::string> nodes{{cell.power, "vdd"}, {cell.ground, "vss"}};
    std::string side;
    for (const CellPin& pin : cell.pins) {
        if (pin.name == arc.related)
            nodes[pin.name] = "in";
        else if (pin.name == arc.output)
            nodes[pin.name] = "out";
        else if (pin.direction == "output")
            nodes[pin.name] = "open_" + pin.name;
        else {
            auto level = arc.side.find(pin.name);
            if (level == arc.side.end())
                fail_at(cell.path, 0, "arc " + arc.related + " to " + arc.output + " gives no level for " + pin.name);
            nodes[pin.name] = "side_" + pin.name;
            side += "vside_" + pin.name + " side_" + pin.name + " 0 " + spice_number(level->second * vdd) + "\n";
        }
    }
    auto ports = read_subckt_ports(setup.kit.stdcell_spice(), cell.name);

    // the first output edge rises for a positive arc
    double out_delay_1 = (positive ? header.output_threshold_rise() : header.output_threshold_fall()) * vdd;
    double out_delay_2 = (positive ? header.output_threshold_fall() : header.output_threshold_rise()) * vdd;
    double lower_1 = (positive ? header.slew_lower_rise() : header.slew_lower_fall()) * vdd;
    double upper_1 = (positive ? header.slew_upper_rise() : header.slew_upper_fall()) * vdd;
    double lower_2 = (positive ? header.slew_lower_fall() : header.slew_lower_rise()) * vdd;
    double upper_2 = (positive ? header.slew_upper_fall() : header.slew_upper_rise()) * vdd;

    std::vector<double> slews, loads;
    for (const auto& [slew, load] : points) {
        slews.push_back(slew);
        loads.push_back(load);
    }
    auto values = deck_values(setup, cell.name);
    values.insert({
        {"related", arc.related},
        {"output", arc.output},
        {"first_slew", spice_number(slews.front())},
        {"first_load", spice_number(loads.front())},
        {"t1", spice_number(setup.grid.edge_start)},
        {"settle", spice_number(setup.grid.settle)},
        {"edge_name", setup.input_edge.source},
        {"edge_length", spice_number(shape_length(setup.input_edge, header))},
        {"edge_rise", shape_points(setup.input_edge, header, "t1", true)},
        {"edge_fall", shape_points(setup.input_edge, header, "t2", false)},
        {"side_sources", side},
        {"instance", dut_instance(cell, ports, nodes)},
        {"slews", spice_list(slews)},
        {"points", std::to_string(points.size())},
        {"loads", spice_list(loads)},
        {"step_limit", spice_number(step_limit)},
        {"print_step", spice_number(std::min(step_limit, 1e-12))},
        {"vin_delay_rise", spice_number(header.delay_threshold_rise() * vdd)},
        {"vin_delay_fall", spice_number(header.delay_threshold_fall() * vdd)},
        {"vin_lower_rise", spice_number(header.slew_lower_rise() * vdd)},
        {"vin_upper_rise", spice_number(header.slew_upper_rise() * vdd)},
        {"vin_lower_fall", spice_number(header.slew_lower_fall() * vdd)},
        {"vin_upper_fall", spice_number(header.slew_upper_fall() * vdd)},
        {"vout_delay_1", spice_number(out_delay_1)},
        {"vout_delay_2", spice_number(out_delay_2)},
        {"vout_lower_1", spice_number(lower_1)},
        {"vout_upper_1", spice_number(upper_1)},
        {"vout_lower_2", spice_number(lower_2)},
        {"vout_upper_2", spice_number(upper_2)},
        {"wave_samples", std::to_string(wave_samples)},
        {"vout_settled_1", spice_number((positive ? 1 - settled_fraction : settled_fraction) * vdd)},
        {"vout_settled_2", spice_number((positive ? settled_fraction : 1 - settled_fraction) * vdd)},
    });
    return render_template_file(setup.decks + "/comb_sweep.sp", values);
}

PointResult point_from_measures(const TaggedPoint& point, const LibertyHeader& header, double vdd,
                                const std::string& sense, const std::string& where)
{
    PointResult result;
    result.slew = point.at("slew");
    result.load = point.at("load");
    bool positive = sense == "positive_unate";

    // edge directions by value, from the output's level before and after each edge
    double begin = point.at("vbegin"), end_1 = point.at("vend1"), end_2 = point.at("vend2");
    bool first_rises = end_1 > begin;
    bool second_rises = end_2 > end_1;
    if (std::fabs(end_1 - begin) < 0.8 * vdd || std::fabs(end_2 - end_1) < 0.8 * vdd)
        fail(where + ": the output does not swing rail to rail on both edges");
    if (first_rises != positive || second_rises == positive)
        fail(where + ": the output moves against the arc's sense " + sense);

    double derate = header.slew_derate();
    double delay_1 = point.at("out1") - point.at("in1");
    double delay_2 = point.at("out2") - point.at("in2");
    double slew_1 = std::fabs(point.at("hi1") - point.at("lo1")) * derate;
    double slew_2 = std::fabs(point.at("hi2") - point.at("lo2")) * derate;

    // supply energy less leakage, and less the load's C V^2 on the edge where the supply charges it
    double window_1 = point.at("t2") - point.at("t1");
    double window_2 = point.at("tstop") - point.at("t2");
    double leak_1 = -0.5 * (point.at("idd0") + point.at("idd1")) * window_1;
    double leak_2 = -0.5 * (point.at("idd1") + point.at("idd2")) * window_2;
    double supply_1 = -point.at("qdd1");
    double supply_2 = -point.at("qdd2");
    double charge_load = result.load * vdd;
    double energy_1 = vdd * (supply_1 - leak_1 - (first_rises ? charge_load : 0));
    double energy_2 = vdd * (supply_2 - leak_2 - (second_rises ? charge_load : 0));

    if (positive) {
        result.delay_rise = delay_1, result.transition_rise = slew_1, result.energy_rise = energy_1;
        result.delay_fall = delay_2, result.transition_fall = slew_2, result.energy_fall = energy_2;
    } else {
        result.delay_fall = delay_1, result.transition_fall = slew_1, result.energy_fall = energy_1;
        result.delay_rise = delay_2, result.transition_rise = slew_2, result.energy_rise = energy_2;
    }
    // the input source's current is negative while it charges the pin
    double span_rise = (header.slew_upper_rise() - header.slew_lower_rise()) * vdd;
    double span_fall = (header.slew_upper_fall() - header.slew_lower_fall()) * vdd;
    result.capacitance_rise = edge_capacitance(point.at("inlo1"), point.at("inhi1"), point.at("qslew1"), span_rise, true, where);
    result.capacitance_fall = edge_capacitance(point.at("inhi2"), point.at("inlo2"), point.at("qslew2"), span_fall, false, where);
    result.swing_capacitance_rise = -point.at("qin1") / vdd;
    result.swing_capacitance_fall = point.at("qin2") / vdd;

    double rise_threshold = header.delay_threshold_rise() * vdd;
    double fall_threshold = (1 - header.delay_threshold_fall()) * vdd;
    result.receiver_1_rise = -point.at("qlo1") / rise_threshold;
    result.receiver_2_rise = -point.at("qhi1") / (vdd - rise_threshold);
    result.receiver_1_fall = point.at("qlo2") / fall_threshold;
    result.receiver_2_fall = point.at("qhi2") / (vdd - fall_threshold);
    double reference_1 = point.at("in1") - point.at("t1");
    double reference_2 = point.at("in2") - point.at("t2");
    result.reference_rise = positive ? reference_1 : reference_2;
    result.reference_fall = positive ? reference_2 : reference_1;
    if (!(result.delay_rise > 0) || !(result.delay_fall > 0) || !(slew_1 > 0) || !(slew_2 > 0))
        fail(where + ": a delay or slew is not positive");
    return result;
}

PointResult worst_of_states(const std::vector<PointResult>& runs, const std::string& where)
{
    if (runs.empty())
        fail(where + ": no side state ran");
    PointResult worst = runs.front();
    for (const PointResult& run : runs) {
        if (run.slew != worst.slew || run.load != worst.load)
            fail(where + ": side-state runs of different points");
        for (double PointResult::*field :
             {&PointResult::delay_rise, &PointResult::delay_fall, &PointResult::transition_rise,
              &PointResult::transition_fall, &PointResult::energy_rise, &PointResult::energy_fall})
            worst.*field = std::max(worst.*field, run.*field);
    }
    return worst;
}

std::vector<size_t> kept_states(const std::vector<std::vector<double>>& figures, size_t states, const std::string& where)
{
    if (figures.empty() || states == 0)
        fail(where + ": no probe figure or no side state");
    std::vector<bool> kept(states, false);
    for (size_t p = 0; p < figures.size(); ++p) {
        const std::vector<double>& row = figures[p];
        if (row.size() != states || std::any_of(row.begin(), row.end(), [](double value) { return !(value >= 0); }))
            fail(where + ": probe figure " + std::to_string(p + 1) + " lacks the value of a side state");
        kept[static_cast<size_t>(std::max_element(row.begin(), row.end()) - row.begin())] = true;
    }
    std::vector<size_t> indices;
    for (size_t n = 0; n < states; ++n)
        if (kept[n])
            indices.push_back(n);
    return indices;
}

std::vector<std::string> leakage_keys(const CellDescription& cell)
{
    std::vector<std::string> keys{"idd"};
    for (const CellPin& pin : cell.pins)
        if (pin.direction == "input")
            keys.push_back("ipin_" + pin.name);
    return keys;
}

double leakage_power(const TaggedPoint& point, const CellDescription& cell, const LeakageState& state, double vdd)
{
    // every source counts, the input drivers' gate leakage too
    double power = vdd * point.at("idd");
    for (const CellPin& pin : cell.pins)
        if (pin.direction == "input")
            power += state.levels.at(pin.name) * vdd * point.at("ipin_" + pin.name);
    return power;
}

std::string leakage_deck(const CharacterizeSetup& setup, const CellDescription& cell)
{
    std::map<std::string, std::string> nodes{{cell.power, "vdd"}, {cell.ground, "vss"}};
    std::string params, sources, vectors, alter, measure, echo;
    for (const CellPin& pin : cell.pins) {
        if (pin.direction == "output") {
            nodes[pin.name] = "open_" + pin.name;
            continue;
        }
        nodes[pin.name] = "st_" + pin.name;
        params += ".param lv_" + pin.name + "=0\n";
        sources += "vst_" + pin.name + " st_" + pin.name + " 0 {lv_" + pin.name + "}\n";
        vectors += "compose lvl_" + pin.name + " values";
        for (const LeakageState& state : cell.leakage)
            vectors += " " + spice_number(state.levels.at(pin.name) * setup.vdd);
        vectors += " 0\n";
        alter += "  let v_" + pin.name + " = lvl_" + pin.name + "[k]\n";
        alter += "  alterparam lv_" + pin.name + " = $&v_" + pin.name + "\n";
        measure += "  let ipin_" + pin.name + " = -i(vst_" + pin.name + ")\n";
        echo += " ipin_" + pin.name + "=$&ipin_" + pin.name;
    }
    auto ports = read_subckt_ports(setup.kit.stdcell_spice(), cell.name);
    auto values = deck_values(setup, cell.name);
    values.insert({
        {"state_params", params},
        {"state_sources", sources},
        {"instance", dut_instance(cell, ports, nodes)},
        {"state_vectors", vectors},
        {"state_alter", alter},
        {"state_measure", measure},
        {"state_echo", echo},
        {"points", std::to_string(cell.leakage.size())},
    });
    return render_template_file(setup.decks + "/leakage.sp", values);
}

namespace {

// One arc of one cell through the passes of the grid.
struct ArcWork {
    size_t cell = 0;
    CellArc arc;
    std::vector<SideState> sides;      // clock and free input levels of a clear or preset arc, each run at every point
    ClockSide clock_side;              // launching pin and free input levels of a clock arc
    std::vector<TableField> tables;
    std::vector<double> slews, loads;
    std::map<Point, PointResult> measured;
    std::map<Point, PointResult> fine;   // the step check points at the fine step
    int refinements = 0;
    bool settled = false;
};

struct Request {
    ArcWork* work;
    std::vector<Point> points;
    bool fine;
};

std::vector<Point> cross(const std::vector<double>& slews, const std::vector<double>& loads)
{
    std::vector<Point> points;
    for (double slew : slews)
        for (double load : loads)
            points.emplace_back(slew, load);
    return points;
}

Table2D table_of(const ArcWork& work, double PointResult::*field)
{
    Table2D table(work.slews, work.loads);
    for (size_t i = 0; i < work.slews.size(); ++i)
        for (size_t j = 0; j < work.loads.size(); ++j)
            table.values(i, j) = work.measured.at({work.slews[i], work.loads[j]}).*field;
    return table;
}

// A clear arc moves its output down only, a preset arc up only.
std::vector<TableField> timing_tables(const CellArc& arc)
{
    std::vector<TableField> rise{{"cell_rise", &PointResult::delay_rise}, {"rise_transition", &PointResult::transition_rise}};
    std::vector<TableField> fall{{"cell_fall", &PointResult::delay_fall}, {"fall_transition", &PointResult::transition_fall}};
    if (arc.type == "clear")
        return fall;
    if (arc.type == "preset")
        return rise;
    return {rise[0], fall[0], rise[1], fall[1]};
}

std::string arc_deck(const CharacterizeSetup& setup, const CellDescription& cell, const ArcWork& work,
                     const std::vector<Point>& points, double step_limit, int wave_samples)
{
    if (work.arc.type == "rising_edge")
        return clock_arc_deck(setup, cell, work.arc, points, step_limit, work.clock_side);
    if (work.arc.type == "clear" || work.arc.type == "preset") {
        // each point in every kept side state, the states of one point next to each other
        std::vector<Point> runs;
        std::vector<SideState> states;
        for (const Point& point : points)
            for (const SideState& side : work.sides) {
                runs.push_back(point);
                states.push_back(side);
            }
        return clear_arc_deck(setup, cell, work.arc, runs, states, step_limit);
    }
    return comb_sweep_deck(setup, cell, work.arc, points, step_limit, wave_samples);
}

// Transients that arc_deck runs for each point.
size_t runs_per_point(const ArcWork& work)
{
    if (work.arc.type == "clear" || work.arc.type == "preset") {
        if (work.sides.empty())
            fail(work.arc.related + " to " + work.arc.output + ": a clear or preset arc has no side state");
        return work.sides.size();
    }
    return 1;
}

double slower_delay(const PointResult& point)
{
    return std::max(point.delay_rise, point.delay_fall);
}

std::vector<std::string> arc_keys(const CellArc& arc)
{
    if (arc.type == "rising_edge")
        return clock_arc_keys();
    if (arc.type == "clear" || arc.type == "preset")
        return clear_arc_keys();
    return comb_sweep_keys();
}

PointResult arc_point(const CharacterizeSetup& setup, const CellArc& arc, const TaggedPoint& point, const std::string& where)
{
    if (arc.type == "rising_edge")
        return clock_arc_point(point, setup.header, setup.vdd, where);
    if (arc.type == "clear" || arc.type == "preset")
        return clear_arc_point(point, setup.header, setup.vdd, arc, where);
    return point_from_measures(point, setup.header, setup.vdd, arc.sense, where);
}

// CCS vectors at every grid point of a combinational arc, each checked against its load's charge and
// against the NLDM delay and slew at its point, and the receiver model of the related pin.
void add_current_vectors(const CharacterizeSetup& setup, const ArcWork& work, ArcModel& arc, CellModel& model,
                         std::ostream& log)
{
    const LibertyHeader& header = setup.header;
    Thresholds rise{header.output_threshold_rise(), header.slew_lower_rise(), header.slew_upper_rise(), header.slew_derate()};
    Thresholds fall{header.output_threshold_fall(), header.slew_lower_fall(), header.slew_upper_fall(), header.slew_derate()};
    const std::string& cell = model.description.name;
    std::string name = work.arc.related + "-" + work.arc.output;
    CurrentCheck& check = arc.current_check;
    for (double slew : work.slews)
        for (double load : work.loads) {
            const PointResult& point = work.measured.at({slew, load});
            for (bool rising : {true, false}) {
                std::string where = cell + " " + name + (rising ? " rise" : " fall") + " at" + where_of("", slew, load);
                const DenseWave& wave = rising ? point.wave_rise : point.wave_fall;
                if (wave.time.empty())
                    fail(where + ": the grid point has no sampled waveform");
                CurrentVector vector = current_vector(wave, slew, load, rising ? point.reference_rise : point.reference_fall,
                                                      rising, setup.vdd, rising ? rise : fall, setup.grid.ccs_samples, where);
                double charge = charge_error(vector);
                RebuiltEdge edge = rebuild_edge(vector, rising, setup.vdd, rising ? rise : fall, where);
                double delay = std::fabs(edge.delay - (rising ? point.delay_rise : point.delay_fall));
                double transition = std::fabs(edge.slew - (rising ? point.transition_rise : point.transition_fall));
                if (charge > check.charge_error || check.charge_at.empty())
                    check.charge_error = charge, check.charge_at = where;
                if (delay > check.delay_error || check.delay_at.empty())
                    check.delay_error = delay, check.delay_at = where;
                if (transition > check.slew_error || check.slew_at.empty())
                    check.slew_error = transition, check.slew_at = where;
                (rising ? arc.current_rise : arc.current_fall).push_back(vector);
            }
        }

    char line[400];
    std::snprintf(line, sizeof line,
                  "ccs %s %s: %zu vectors of %d samples, worst charge error %.3f%% at%s, rebuilt delay %.3f ps at%s, "
                  "rebuilt slew %.3f ps at%s -> %s\n",
                  cell.c_str(), name.c_str(), arc.current_rise.size() + arc.current_fall.size(), setup.grid.ccs_samples,
                  100 * check.charge_error, check.charge_at.substr(cell.size()).c_str(), check.delay_error * 1e12,
                  check.delay_at.substr(cell.size()).c_str(), check.slew_error * 1e12, check.slew_at.substr(cell.size()).c_str(),
                  check.charge_error <= charge_limit && check.delay_error <= rebuilt_limit && check.slew_error <= rebuilt_limit
                      ? "ok"
                      : "MISS");
    log << line;
    if (check.charge_error > charge_limit)
        model.misses.push_back("CCS charge of " + check.charge_at + " is off by " + std::to_string(100 * check.charge_error) +
                               "% against 1%");
    if (check.delay_error > rebuilt_limit || check.slew_error > rebuilt_limit)
        model.misses.push_back("CCS rebuilt output of " + name + " misses the NLDM table by " +
                               picoseconds(std::max(check.delay_error, check.slew_error)) + " against 1 ps");

    // receiver model at the smallest load
    InputPinModel& input = model.inputs[work.arc.related];
    input.receiver_slews = work.slews;
    for (double slew : work.slews) {
        const PointResult& point = work.measured.at({slew, work.loads.front()});
        input.receiver_1_rise.push_back(point.receiver_1_rise);
        input.receiver_2_rise.push_back(point.receiver_2_rise);
        input.receiver_1_fall.push_back(point.receiver_1_fall);
        input.receiver_2_fall.push_back(point.receiver_2_fall);
        for (double value : {point.receiver_1_rise, point.receiver_2_rise, point.receiver_1_fall, point.receiver_2_fall})
            if (!(value > 0))
                fail(cell + ": receiver capacitance of " + work.arc.related + " is not positive at" + where_of("", slew, 0));
    }
}

}  // namespace

std::vector<CellModel> characterize_cells(const CharacterizeSetup& setup, const std::vector<CellDescription>& cells,
                                         SpiceRunner& runner, std::ostream& log)
{
    std::vector<CellModel> models(cells.size());
    std::vector<ArcWork> works;
    for (size_t c = 0; c < cells.size(); ++c) {
        models[c].description = cells[c];
        models[c].area_um2 = read_cell_size(setup.kit.stdcell_lef(), cells[c].name).area_um2();
        for (const CellArc& arc : cells[c].arcs) {
            ArcWork work;
            work.cell = c;
            work.arc = arc;
            work.tables = timing_tables(arc);
            work.slews = setup.slew_index;
            work.loads = setup.load_index;
            works.push_back(work);
        }
    }

    // simulate every requested point that is not measured yet, in decks of a fixed size
    auto simulate = [&](std::vector<Request> requests, const std::string& stage) {
        std::vector<SpiceJob> jobs;
        std::vector<std::pair<Request*, std::vector<Point>>> owners;
        std::vector<int> waves;
        for (Request& request : requests) {
            auto& store = request.fine ? request.work->fine : request.work->measured;
            std::vector<Point> missing;
            for (const Point& point : request.points)
                if (!store.count(point) && std::find(missing.begin(), missing.end(), point) == missing.end())
                    missing.push_back(point);
            if (!models[request.work->cell].error.empty())
                continue;
            size_t size = static_cast<size_t>(setup.grid.points_per_deck);
            for (size_t first = 0; first < missing.size(); first += size) {
                std::vector<Point> chunk(missing.begin() + first, missing.begin() + std::min(missing.size(), first + size));
                const CellDescription& cell = cells[request.work->cell];
                SpiceJob job;
                job.name = cell.name + "/" + request.work->arc.related + "-" + request.work->arc.output + "/" + stage +
                           (request.fine ? "-fine/" : "/") + std::to_string(first / size);
                // the grid's own points carry the output waveforms of the CCS tables
                int wave_samples = 0;
                if (!request.work->arc.sequential() && !request.fine && stage.compare(0, 4, "grid") == 0) {
                    wave_samples = setup.grid.ccs_window_samples;
                    int points = static_cast<int>(chunk.size());
                    job.record_tag = "HW";
                    job.check = [points, wave_samples](const std::string& lines, const std::string& source) {
                        read_dense_waves(lines, points, wave_samples, source);
                    };
                }
                job.deck = arc_deck(setup, cell, *request.work, chunk,
                                    request.fine ? setup.grid.fine_step : setup.grid.step_limit, wave_samples);
                job.points = static_cast<int>(chunk.size() * runs_per_point(*request.work));
                job.transients = job.points;
                job.keys = arc_keys(request.work->arc);
                waves.push_back(wave_samples);
                jobs.push_back(job);
                owners.emplace_back(&request, chunk);
            }
        }
        auto results = runner.run(jobs);
        for (size_t n = 0; n < results.size(); ++n) {
            Request& request = *owners[n].first;
            CellModel& model = models[request.work->cell];
            if (!results[n].ok) {
                model.error = results[n].error;
                log << "FAILED " << jobs[n].name << ": " << results[n].error << "\n";
                continue;
            }
            auto& store = request.fine ? request.work->fine : request.work->measured;
            std::vector<std::array<DenseWave, 2>> dense;
            if (waves[n] > 0)
                dense = read_dense_waves(results[n].lines, static_cast<int>(owners[n].second.size()), waves[n], jobs[n].name);
            // a point with several side states takes the largest of each figure over them
            size_t runs = runs_per_point(*request.work);
            std::map<size_t, std::vector<PointResult>> states;
            for (const TaggedPoint& tagged : results[n].points) {
                size_t index = static_cast<size_t>(tagged.index) / runs;
                const Point& point = owners[n].second.at(index);
                try {
                    PointResult result = arc_point(setup, request.work->arc, tagged,
                                                   jobs[n].name + " " + where_of(model.description.name, point.first, point.second));
                    if (!dense.empty()) {
                        // deck edge 1 moves the output up for a positive arc
                        bool positive = request.work->arc.sense == "positive_unate";
                        result.wave_rise = dense[index][positive ? 0 : 1];
                        result.wave_fall = dense[index][positive ? 1 : 0];
                    }
                    states[index].push_back(result);
                } catch (const std::exception& error) {
                    model.error = error.what();
                    log << "FAILED " << error.what() << "\n";
                }
            }
            for (size_t index = 0; index < owners[n].second.size() && model.error.empty(); ++index) {
                const Point& point = owners[n].second[index];
                auto found = states.find(index);
                if (found == states.end() || found->second.size() != runs) {
                    model.error = jobs[n].name + " " + where_of(model.description.name, point.first, point.second) +
                                  ": the point lacks a side state";
                    log << "FAILED " << model.error << "\n";
                    break;
                }
                store[point] = worst_of_states(found->second, jobs[n].name);
            }
        }
    };

    // side states of every sequential arc, where it has more than one. A clock arc takes the slowest
    // state over the middle grid point and the two slowest slews at the smallest load, by the sum of
    // its delays there, because states that tie at the middle can part by several picoseconds at a
    // slow input and a small load. A clear or preset arc runs each state at the first, middle and last
    // slew by the first, middle and last load, keeps every state with the longest delay or slew at one
    // of those points, and then runs each point in every kept state, each table taking the largest
    // figure there, because the states change order as the load grows and the state with the longest
    // delay need not have the longest slew.
    {
        std::vector<SpiceJob> jobs;
        std::vector<std::pair<ArcWork*, size_t>> owners;
        std::map<ArcWork*, std::vector<SideState>> clear_sides;
        std::map<ArcWork*, std::vector<ClockSide>> clock_sides;
        std::map<ArcWork*, std::vector<double>> sums;                    // clock arcs, by state
        std::map<ArcWork*, std::vector<std::vector<double>>> delays;     // clear arcs, delays then slews by probe, by state
        std::map<ArcWork*, size_t> probe_counts;
        for (ArcWork& work : works) {
            if (!work.arc.sequential())
                continue;
            const CellDescription& cell = cells[work.cell];
            std::string name = cell.name + "/" + work.arc.related + "-" + work.arc.output + "/sides";
            try {
                if (work.arc.type == "rising_edge") {
                    std::vector<Point> probes{{work.slews[work.slews.size() / 2], work.loads[work.loads.size() / 2]},
                                              {work.slews[work.slews.size() - 2], work.loads.front()},
                                              {work.slews.back(), work.loads.front()}};
                    auto sides = clock_arc_sides(cell, work.arc);
                    work.clock_side = sides.front();
                    if (sides.size() == 1)
                        continue;
                    clock_sides[&work] = sides;
                    sums[&work].assign(sides.size(), 0.0);
                    for (size_t n = 0; n < sides.size(); ++n) {
                        SpiceJob job;
                        job.name = name + "/" + std::to_string(n);
                        job.deck = clock_arc_deck(setup, cell, work.arc, probes, setup.grid.step_limit, sides[n]);
                        job.points = static_cast<int>(probes.size());
                        job.transients = job.points;
                        job.keys = clock_arc_keys();
                        jobs.push_back(job);
                        owners.emplace_back(&work, n);
                    }
                    continue;
                }
                auto sides = clear_arc_sides(cell, work.arc);
                work.sides = {sides.front()};
                if (sides.size() == 1)
                    continue;
                std::vector<Point> probes;
                for (double slew : {work.slews.front(), work.slews[work.slews.size() / 2], work.slews.back()})
                    for (double load : {work.loads.front(), work.loads[work.loads.size() / 2], work.loads.back()})
                        probes.emplace_back(slew, load);
                clear_sides[&work] = sides;
                probe_counts[&work] = probes.size();
                delays[&work].assign(2 * probes.size(), std::vector<double>(sides.size(), -1.0));
                std::vector<Point> points;
                std::vector<SideState> states;
                for (const SideState& side : sides)
                    for (const Point& probe : probes) {
                        points.push_back(probe);
                        states.push_back(side);
                    }
                SpiceJob job;
                job.name = name;
                job.deck = clear_arc_deck(setup, cell, work.arc, points, states, setup.grid.step_limit);
                job.points = static_cast<int>(points.size());
                job.transients = job.points;
                job.keys = clear_arc_keys();
                jobs.push_back(job);
                owners.emplace_back(&work, 0);
            } catch (const std::exception& error) {
                models[work.cell].error = error.what();
                log << "FAILED " << error.what() << "\n";
            }
        }
        auto results = runner.run(jobs);
        for (size_t n = 0; n < results.size(); ++n) {
            ArcWork& work = *owners[n].first;
            CellModel& model = models[work.cell];
            if (!results[n].ok) {
                model.error = results[n].error;
                log << "FAILED " << jobs[n].name << ": " << results[n].error << "\n";
                continue;
            }
            bool clock = work.arc.type == "rising_edge";
            for (const TaggedPoint& tagged : results[n].points) {
                try {
                    PointResult point = clock ? clock_arc_point(tagged, setup.header, setup.vdd, jobs[n].name)
                                              : clear_arc_point(tagged, setup.header, setup.vdd, work.arc, jobs[n].name);
                    if (clock) {
                        sums[&work].at(owners[n].second) += slower_delay(point);
                        continue;
                    }
                    size_t index = static_cast<size_t>(tagged.index);
                    size_t count = probe_counts.at(&work);
                    delays[&work].at(index % count).at(index / count) = slower_delay(point);
                    delays[&work].at(count + index % count).at(index / count) =
                        std::max(point.transition_rise, point.transition_fall);
                } catch (const std::exception& error) {
                    model.error = error.what();
                    log << "FAILED " << error.what() << "\n";
                }
            }
        }
        for (auto& [work, totals] : sums) {
            if (!models[work->cell].error.empty())
                continue;
            std::string report;
            size_t slowest = 0;
            for (size_t n = 0; n < totals.size(); ++n) {
                report += (n ? ", " : " ") + side_text(clock_sides[work][n].pin, clock_sides[work][n].levels) + " " +
                          picoseconds(totals[n]);
                if (totals[n] > totals[slowest])
                    slowest = n;
            }
            work->clock_side = clock_sides[work][slowest];
            log << "sides " << cells[work->cell].name << " " << work->arc.related << "-" << work->arc.output
                << ", delays summed over three points:" << report << "; slowest "
                << side_text(work->clock_side.pin, work->clock_side.levels) << "\n";
        }
        for (auto& [work, table] : delays) {
            CellModel& model = models[work->cell];
            if (!model.error.empty())
                continue;
            const std::vector<SideState>& sides = clear_sides[work];
            std::string arc_name = cells[work->cell].name + " " + work->arc.related + "-" + work->arc.output;
            std::vector<size_t> kept;
            try {
                kept = kept_states(table, sides.size(), arc_name);
            } catch (const std::exception& error) {
                model.error = error.what();
                log << "FAILED " << error.what() << "\n";
                continue;
            }
            std::vector<int> wins(sides.size(), 0);
            for (const std::vector<double>& row : table)
                wins[static_cast<size_t>(std::max_element(row.begin(), row.end()) - row.begin())] += 1;
            std::string report, names;
            work->sides.clear();
            for (size_t n = 0; n < sides.size(); ++n)
                report += (n ? ", " : " ") + side_text("", sides[n]) + " " + std::to_string(wins[n]);
            for (size_t n : kept) {
                work->sides.push_back(sides[n]);
                names += (names.empty() ? " " : ", ") + side_text("", sides[n]);
            }
            log << "sides " << cells[work->cell].name << " " << work->arc.related << "-" << work->arc.output
                << ", largest at how many of " << table.size() << " delays and slews:" << report << "; every point runs in"
                << names
                << "\n";
        }
    }

    // first grid, leakage and the input pins of sequential cells
    std::vector<Request> first;
    for (ArcWork& work : works)
        first.push_back({&work, cross(work.slews, work.loads), false});
    {
        std::vector<SpiceJob> jobs;
        for (const CellDescription& cell : cells) {
            if (cell.sequential()) {
                jobs.push_back(state_job(setup, cell));
                continue;
            }
            SpiceJob job;
            job.name = cell.name + "/leakage";
            job.deck = leakage_deck(setup, cell);
            job.points = static_cast<int>(cell.leakage.size());
            job.keys = leakage_keys(cell);
            jobs.push_back(job);
        }
        auto results = runner.run(jobs);
        for (size_t c = 0; c < cells.size(); ++c) {
            if (!results[c].ok) {
                models[c].error = results[c].error;
                log << "FAILED " << jobs[c].name << ": " << results[c].error << "\n";
                continue;
            }
            if (cells[c].sequential()) {
                try {
                    auto edges = state_edges(results[c].lines, cells[c], setup.slew_index.size(), jobs[c].name);
                    StateFigures figures = read_states(results[c].points, edges, cells[c], setup, jobs[c].name);
                    for (const auto& [pin, sweep] : figures.capacitance)
                        log << capacitance_line(cells[c].name, pin, sweep, nearest_slew(sweep.slews, setup.grid.capacitance_slew));
                    models[c].leakage = figures.leakage;
                    models[c].inputs = figures.inputs;
                } catch (const std::exception& error) {
                    models[c].error = error.what();
                    log << "FAILED " << error.what() << "\n";
                }
                continue;
            }
            for (const TaggedPoint& point : results[c].points) {
                const LeakageState& state = cells[c].leakage[point.index];
                double power = leakage_power(point, cells[c], state, setup.vdd);
                if (!(power > 0))
                    models[c].error = cells[c].name + ": leakage power of state " + state.when + " is not positive";
                models[c].leakage.emplace_back(state.when, power);
            }
        }
    }
    simulate(first, "grid");

    // refinement at the 0.37 points
    for (int pass = 1; pass <= setup.grid.refine_passes; ++pass) {
        std::vector<Request> probes;
        for (ArcWork& work : works)
            if (!work.settled && models[work.cell].error.empty())
                probes.push_back({&work, cross(fraction_points(work.slews, 0.37), fraction_points(work.loads, 0.37)), false});
        if (probes.empty())
            break;
        simulate(probes, "refine" + std::to_string(pass));

        std::vector<Request> grow;
        for (Request& probe : probes) {
            ArcWork& work = *probe.work;
            if (!models[work.cell].error.empty())
                continue;
            std::set<size_t> slew_intervals, load_intervals;
            for (const auto& [name, field] : work.tables) {
                Table2D table = table_of(work, field);
                for (const Point& point : probe.points) {
                    double model_value = table.interpolate(point.first, point.second);
                    double reference = work.measured.at(point).*field;
                    if (!setup.bounds.unseen.holds(model_value, reference)) {
                        slew_intervals.insert(interval_of(work.slews, point.first, "slew"));
                        load_intervals.insert(interval_of(work.loads, point.second, "load"));
                    }
                }
            }
            if (slew_intervals.empty()) {
                work.settled = true;
                continue;
            }
            work.slews = with_midpoints(work.slews, slew_intervals);
            work.loads = with_midpoints(work.loads, load_intervals);
            work.refinements += 1;
            log << cells[work.cell].name << " " << work.arc.related << " to " << work.arc.output << ": pass " << pass
                << " adds " << slew_intervals.size() << " slew and " << load_intervals.size() << " load points\n";
            grow.push_back({&work, cross(work.slews, work.loads), false});
        }
        simulate(grow, "grid" + std::to_string(pass));
    }

    // final check at the 0.71 points, which no grid saw, and the step check on the finished index
    std::vector<Request> finals, fines;
    std::map<const ArcWork*, std::vector<Point>> step_points;
    for (ArcWork& work : works) {
        if (!models[work.cell].error.empty())
            continue;
        finals.push_back({&work, cross(fraction_points(work.slews, 0.71), fraction_points(work.loads, 0.71)), false});
        std::vector<Point> points = capped_step_points(work.slews, work.loads, setup.grid.step_limit);
        Point middle{work.slews[work.slews.size() / 2], work.loads[work.loads.size() / 2]};
        if (std::find(points.begin(), points.end(), middle) == points.end())
            points.push_back(middle);
        step_points[&work] = points;
        fines.push_back({&work, points, true});
    }
    std::vector<Request> last = finals;
    last.insert(last.end(), fines.begin(), fines.end());
    simulate(last, "unseen");

    for (Request& request : finals) {
        ArcWork& work = *request.work;
        CellModel& model = models[work.cell];
        if (!model.error.empty())
            continue;
        ArcModel arc;
        arc.arc = work.arc;
        arc.refinements = work.refinements;
        // the clear and preset pins take the input edge too, as signoff drives every pin with it;
        // the clock keeps a ramp, because the paths clock the flops from an ideal ramp
        arc.shaped_input = work.arc.type != "rising_edge" && !setup.input_edge.ramp();
        arc.cell_rise = table_of(work, &PointResult::delay_rise);
        arc.cell_fall = table_of(work, &PointResult::delay_fall);
        arc.rise_transition = table_of(work, &PointResult::transition_rise);
        arc.fall_transition = table_of(work, &PointResult::transition_fall);
        arc.rise_power = table_of(work, &PointResult::energy_rise);
        arc.fall_power = table_of(work, &PointResult::energy_fall);
        for (const auto& [name, field] : work.tables)
            arc.tables.push_back(name);

        for (const auto& [name, field] : work.tables) {
            Table2D table = table_of(work, field);
            std::vector<Comparison> comparisons;
            for (const Point& point : request.points)
                comparisons.push_back({table.interpolate(point.first, point.second), work.measured.at(point).*field,
                                       where_of(model.description.name, point.first, point.second)});
            TableCheck check{name, worst_of(comparisons, setup.bounds.unseen)};
            arc.unseen.push_back(check);
            const Worst& worst = check.worst;
            char line[320];
            std::snprintf(line, sizeof line, "unseen %s %s-%s %s: worst %.3f ps (%.2f%%) of allowed %.3f ps at %s -> %s\n",
                          model.description.name.c_str(), work.arc.related.c_str(), work.arc.output.c_str(), name.c_str(),
                          worst.error * 1e12, 100 * worst.error / std::fabs(worst.at.reference), worst.allowed * 1e12,
                          worst.at.where.c_str(), worst.holds() ? "ok" : "MISS");
            log << line;
            if (!worst.holds())
                model.misses.push_back(name + " " + work.arc.related + " to " + work.arc.output + " misses at " +
                                       worst.at.where + " by " + picoseconds(worst.error) + " against " + picoseconds(worst.allowed));
        }

        // step check at the capped slews and the middle point
        const std::vector<Point>& points = step_points.at(&work);
        std::string arc_name = model.description.name + " " + work.arc.related + "-" + work.arc.output;
        try {
            StepChange largest = largest_step_change(points, work.tables, work.measured, work.fine, "step " + arc_name);
            arc.step_difference = std::fabs(largest.change);
            bool holds = step_holds(largest, setup.grid.step_agreement);
            char line[320];
            std::snprintf(line, sizeof line,
                          "step %s: %zu points at the %s step, largest change %s %+.3f ps at%s -> %s\n",
                          arc_name.c_str(), points.size(), picoseconds(setup.grid.fine_step).c_str(),
                          largest.table.c_str(), largest.change * 1e12,
                          where_of("", largest.point.first, largest.point.second).c_str(), holds ? "ok" : "MISS");
            log << line;
            if (!holds)
                model.misses.push_back("the " + picoseconds(setup.grid.fine_step) + " step moves " + largest.table + " " +
                                       work.arc.related + " to " + work.arc.output + " by " +
                                       picoseconds(arc.step_difference) + " at" +
                                       where_of("", largest.point.first, largest.point.second));
        } catch (const std::exception& error) {
            model.error = error.what();
            log << "FAILED " << error.what() << "\n";
        }

        // pin capacitance of a combinational cell at the smallest load and the slew nearest the capacitance slew
        if (model.description.sequential()) {
            model.arcs.push_back(arc);
            continue;
        }
        CapacitanceSweep sweep;
        for (double slew : work.slews) {
            const PointResult& point = work.measured.at({slew, work.loads.front()});
            sweep.add(slew, point.capacitance_rise, point.capacitance_fall, point.swing_capacitance_rise,
                      point.swing_capacitance_fall);
        }
        size_t chosen = nearest_slew(sweep.slews, setup.grid.capacitance_slew);
        log << capacitance_line(model.description.name, work.arc.related, sweep, chosen);
        arc.capacitance_rise = sweep.rise[chosen];
        arc.capacitance_fall = sweep.fall[chosen];
        if (!(arc.capacitance_rise > 0) || !(arc.capacitance_fall > 0))
            model.error = model.description.name + ": pin capacitance of " + work.arc.related + " is not positive";
        InputPinModel& input = model.inputs[work.arc.related];
        input.capacitance_rise = arc.capacitance_rise;
        input.capacitance_fall = arc.capacitance_fall;
        try {
            add_current_vectors(setup, work, arc, model, log);
        } catch (const std::exception& error) {
            model.error = error.what();
            log << "FAILED " << error.what() << "\n";
        }
        model.arcs.push_back(arc);
    }
    return models;
}

}  // namespace headtail
