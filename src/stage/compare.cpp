#include "stage/compare.hpp"

#include "kit/error.hpp"
#include "kit/json.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iterator>
#include <nlohmann/json.hpp>
#include <set>
#include <tuple>
#include <utility>

namespace headtail {

namespace {

using json = nlohmann::json;

struct FigureField {
    const char* name;
    double StageFigures::*value;
    bool delay;   // held to the delay bound, else to the slew bound
    bool gated;
    Worst GroupWorst::*worst;
};

const FigureField figure_fields[] = {
    {"stage_delay", &StageFigures::stage_delay, true, true, &GroupWorst::stage_delay},
    {"receiver_slew", &StageFigures::receiver_slew, false, true, &GroupWorst::receiver_slew},
    {"driver_delay", &StageFigures::driver_delay, true, false, &GroupWorst::driver_delay},
    {"driver_slew", &StageFigures::driver_slew, false, false, &GroupWorst::driver_slew},
    {"net_delay", &StageFigures::net_delay, true, false, &GroupWorst::net_delay},
};

const char* const edges[] = {"rise", "fall"};

StageFigures read_edge(const json& entry, const std::string& where, double time_unit, const std::string& path,
                       bool& ccs)
{
    StageFigures figures;
    for (const FigureField& field : figure_fields)
        figures.*field.value =
            json_finite(json_member(entry, field.name, where, path), where + " " + field.name, path) * time_unit;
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
    json document = read_json_file(path);

    double time_unit =
        json_finite(json_member(document, "time_unit_s", "the stage figures", path), "time_unit_s", path);
    if (!(time_unit > 0))
        fail_at(path, 0, "time_unit_s must be positive");
    const json& by_calculator = json_member(document, "calculators", "the stage figures", path);

    StaStageResults results;
    for (const std::string& calculator : calculators) {
        const json& by_stage = json_member(by_calculator, calculator, "calculators", path);
        for (const std::string& name : stages) {
            const json& entry = json_member(by_stage, name, "calculator " + calculator, path);
            std::string where = calculator + " " + name;
            StaStage& stage = results[calculator][name];
            stage.rise =
                read_edge(json_member(entry, "rise", where, path), where + " rise", time_unit, path, stage.ccs_rise);
            stage.fall =
                read_edge(json_member(entry, "fall", where, path), where + " fall", time_unit, path, stage.ccs_fall);
        }
    }
    return results;
}

bool FigureComparison::holds() const
{
    return std::fabs(error) <= allowed;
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
                row.gated = field.gated;
                row.sta = model.*field.value;
                row.ngspice = reference.*field.value;
                row.error = row.sta - row.ngspice;
                row.allowed = bound.allowed(row.ngspice);
                comparison.figures.push_back(row);
                if (field.gated)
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

namespace {

std::string figure_words(const std::string& figure)
{
    std::string words = figure;
    std::replace(words.begin(), words.end(), '_', ' ');
    return words;
}

double share(const FigureComparison& row)
{
    return std::fabs(row.error) / row.allowed;
}

int figure_order(const std::string& figure)
{
    for (size_t n = 0; n < std::size(figure_fields); ++n)
        if (figure == figure_fields[n].name)
            return static_cast<int>(n);
    fail("no stage figure " + figure);
}

}  // namespace

std::string StageVerdict::key() const
{
    return stage_key(driver, family, length_um);
}

std::string StageVerdict::reason(const std::string& run) const
{
    char text[400];
    std::snprintf(text, sizeof text,
                  "%s, %s output, %g ps input edge, OpenSTA %.2f ps against ngspice %.2f ps, %+.2f ps (%+.1f%%) "
                  "with %.2f ps allowed",
                  figure_words(worst.figure).c_str(), worst.edge == "rise" ? "rising" : "falling", input_slew * 1e12,
                  worst.sta * 1e12, worst.ngspice * 1e12, worst.error * 1e12,
                  100 * worst.error / std::fabs(worst.ngspice), worst.allowed * 1e12);
    return miss_reason(misses, text, run);
}

JudgedItem StageVerdict::item(const std::string& run) const
{
    return {key(), holds, holds ? "" : reason(run), misses};
}

std::vector<StageVerdict> stage_verdicts(const StageComparison& comparison, const std::map<std::string, Stage>& stages)
{
    using Group = std::tuple<std::string, std::string, double>;
    std::map<Group, StageVerdict> verdicts;
    std::map<Group, bool> seen;
    std::map<Group, std::set<std::tuple<int, int, std::string>>> missed;
    auto group_of = [&](const std::string& name) {
        auto stage = stages.find(name);
        if (stage == stages.end())
            fail("stage " + name + " is not in the stage list");
        const Stage& found = stage->second;
        Group group{found.driver, found.wire.family, found.wire.length_um};
        StageVerdict& verdict = verdicts[group];
        verdict.driver = found.driver;
        verdict.family = found.wire.family;
        verdict.length_um = found.wire.length_um;
        return std::pair<Group, const Stage*>{group, &found};
    };

    for (const FigureComparison& row : comparison.figures) {
        auto [group, stage] = group_of(row.stage);
        if (!row.gated)
            continue;
        StageVerdict& verdict = verdicts[group];
        if (!seen[group] || share(row) > share(verdict.worst)) {
            verdict.worst = row;
            verdict.input_slew = stage->input_slew;
            seen[group] = true;
        }
        if (!row.holds()) {
            verdict.holds = false;
            missed[group].insert({figure_order(row.figure), row.edge == "rise" ? 0 : 1, row.figure + "/" + row.edge});
        }
    }
    for (const std::string& fallback : comparison.fallbacks) {
        size_t space = fallback.find(' ');
        Group group = group_of(fallback.substr(0, space)).first;
        verdicts[group].holds = false;
        std::string edge = fallback.substr(space + 1);
        missed[group].insert({static_cast<int>(std::size(figure_fields)), edge == "rise" ? 0 : 1, "ccs/" + edge});
    }

    std::vector<StageVerdict> ordered;
    for (auto& [group, verdict] : verdicts) {
        if (!seen[group])
            fail("stage " + verdict.key() + " has no gated figure");
        for (const auto& miss : missed[group])
            verdict.misses.push_back(std::get<2>(miss));
        ordered.push_back(verdict);
    }
    return ordered;
}

std::vector<TrustLength> trust_lengths(const std::vector<StageVerdict>& verdicts)
{
    std::map<std::pair<std::string, std::string>, std::vector<const StageVerdict*>> groups;
    for (const StageVerdict& verdict : verdicts)
        groups[{verdict.driver, verdict.family}].push_back(&verdict);

    std::vector<TrustLength> lengths;
    for (auto& [group, members] : groups) {
        std::sort(members.begin(), members.end(),
                  [](const StageVerdict* a, const StageVerdict* b) { return a->length_um < b->length_um; });
        TrustLength trust;
        trust.driver = group.first;
        trust.family = group.second;
        for (const StageVerdict* verdict : members) {
            if (trust.first_miss_um == 0 && !verdict->holds)
                trust.first_miss_um = verdict->length_um;
            else if (trust.first_miss_um == 0)
                trust.length_um = verdict->length_um;
            else if (verdict->holds)
                trust.holding_beyond.push_back(verdict->length_um);
        }
        lengths.push_back(trust);
    }
    return lengths;
}

}  // namespace headtail
