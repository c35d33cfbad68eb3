#include "stage/compare.hpp"

#include "kit/error.hpp"

#include <cmath>
#include <nlohmann/json.hpp>
#include <utility>

namespace headtail {

namespace {

using json = nlohmann::json;

struct FigureField {
    const char* name;
    double StageFigures::*value;
    bool delay;   // held to the delay bound, else to the slew bound
    Worst GroupWorst::*worst;
};

const FigureField figure_fields[] = {
    {"driver_delay", &StageFigures::driver_delay, true, &GroupWorst::driver_delay},
    {"driver_slew", &StageFigures::driver_slew, false, &GroupWorst::driver_slew},
    {"net_delay", &StageFigures::net_delay, true, &GroupWorst::net_delay},
    {"receiver_slew", &StageFigures::receiver_slew, false, &GroupWorst::receiver_slew},
};

const char* const edges[] = {"rise", "fall"};

const json& member(const json& object, const std::string& key, const std::string& owner, const std::string& path)
{
    if (!object.is_object())
        fail_at(path, 0, owner + " is not an object");
    auto found = object.find(key);
    if (found == object.end())
        fail_at(path, 0, owner + " has no " + key);
    return *found;
}

double finite_number(const json& value, const std::string& where, const std::string& path)
{
    if (!value.is_number())
        fail_at(path, 0, where + " is not a number");
    double number = value.get<double>();
    if (!std::isfinite(number))
        fail_at(path, 0, where + " is not finite");
    return number;
}

StageFigures read_edge(const json& entry, const std::string& where, double time_unit, const std::string& path,
                       bool& ccs)
{
    StageFigures figures;
    for (const FigureField& field : figure_fields)
        figures.*field.value = finite_number(member(entry, field.name, where, path), where + " " + field.name, path) *
                               time_unit;
    ccs = false;
    auto flag = entry.find("ccs");
    if (flag != entry.end()) {
        if (!flag->is_boolean())
            fail_at(path, 0, where + " ccs is not true or false");
        ccs = flag->get<bool>();
    }
    return figures;
}

}  // namespace

StaStageResults read_stage_json(const std::string& path, const std::vector<std::string>& calculators,
                                const std::vector<std::string>& stages)
{
    json document;
    try {
        document = json::parse(read_text(path));
    } catch (const json::exception& error) {
        fail_at(path, 0, std::string("not JSON: ") + error.what());
    }

    double time_unit = finite_number(member(document, "time_unit_s", "the stage figures", path), "time_unit_s", path);
    if (!(time_unit > 0))
        fail_at(path, 0, "time_unit_s must be positive");
    const json& by_calculator = member(document, "calculators", "the stage figures", path);

    StaStageResults results;
    for (const std::string& calculator : calculators) {
        const json& by_stage = member(by_calculator, calculator, "calculators", path);
        for (const std::string& name : stages) {
            const json& entry = member(by_stage, name, "calculator " + calculator, path);
            std::string where = calculator + " " + name;
            StaStage& stage = results[calculator][name];
            stage.rise = read_edge(member(entry, "rise", where, path), where + " rise", time_unit, path, stage.ccs_rise);
            stage.fall = read_edge(member(entry, "fall", where, path), where + " fall", time_unit, path, stage.ccs_fall);
        }
    }
    return results;
}

StageComparison compare_stages(const std::vector<StageTiming>& ngspice, const StaStageResults& results,
                               const std::string& calculator, const Bound& delay, const Bound& slew)
{
    auto by_stage = results.find(calculator);
    if (by_stage == results.end())
        fail("no OpenSTA stage figures under " + calculator);

    StageComparison comparison;
    comparison.calculator = calculator;
    comparison.delay = delay;
    comparison.slew = slew;
    bool simulates_ccs = calculator == "prima";
    std::vector<Comparison> delays, slews;

    for (const StageTiming& timing : ngspice) {
        auto found = by_stage->second.find(timing.stage);
        if (found == by_stage->second.end())
            fail("no OpenSTA figures of stage " + timing.stage + " under " + calculator);
        const StaStage& sta = found->second;

        for (const char* edge : edges) {
            bool rise = std::string(edge) == "rise";
            const StageFigures& model = rise ? sta.rise : sta.fall;
            const StageFigures& reference = rise ? timing.rise : timing.fall;
            if (simulates_ccs && !(rise ? sta.ccs_rise : sta.ccs_fall))
                comparison.fallbacks.push_back(timing.stage + " " + edge);

            for (const FigureField& field : figure_fields) {
                const Bound& bound = field.delay ? delay : slew;
                FigureComparison row;
                row.stage = timing.stage;
                row.edge = edge;
                row.figure = field.name;
                row.sta = model.*field.value;
                row.ngspice = reference.*field.value;
                row.error = std::fabs(row.sta - row.ngspice);
                row.allowed = bound.allowed(row.ngspice);
                row.holds = bound.holds(row.sta, row.ngspice);
                comparison.figures.push_back(row);
                (field.delay ? delays : slews)
                    .push_back({row.sta, row.ngspice, row.stage + " " + row.edge + " " + row.figure});
            }
        }
    }

    Worst worst_delay = worst_of(delays, delay);
    Worst worst_slew = worst_of(slews, slew);
    bool slew_worse = !worst_slew.empty && (worst_delay.empty || worst_slew.ratio > worst_delay.ratio);
    comparison.worst = slew_worse ? worst_slew : worst_delay;
    return comparison;
}

std::vector<GroupWorst> worst_per_group(const StageComparison& comparison, const std::map<std::string, Stage>& stages)
{
    using Group = std::pair<std::string, double>;
    std::map<Group, std::map<std::string, std::vector<Comparison>>> groups;
    for (const FigureComparison& row : comparison.figures) {
        auto stage = stages.find(row.stage);
        if (stage == stages.end())
            fail("stage " + row.stage + " is not in the stage list");
        Group group{stage->second.wire.family, stage->second.wire.length_um};
        groups[group][row.figure].push_back({row.sta, row.ngspice, row.stage + " " + row.edge + " " + row.figure});
    }

    std::vector<GroupWorst> worsts;
    for (const auto& [group, by_figure] : groups) {
        GroupWorst worst;
        worst.family = group.first;
        worst.length_um = group.second;
        for (const FigureField& field : figure_fields) {
            auto rows = by_figure.find(field.name);
            if (rows != by_figure.end())
                worst.*field.worst = worst_of(rows->second, field.delay ? comparison.delay : comparison.slew);
        }
        worsts.push_back(worst);
    }
    return worsts;
}

}  // namespace headtail
