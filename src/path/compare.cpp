#include "path/compare.hpp"

#include "kit/error.hpp"

#include <cmath>
#include <cstdio>
#include <limits>

namespace headtail {

namespace {

enum class BoundOf { arrival, stage_delay, stage_slew, setup_slack, constraint };

struct FigureRule {
    const char* name;
    double PathFigures::*member;
    bool gated;
    bool gate;
    BoundOf bound;
    // crossings the figure is taken from: Q, driver output, capture pin
    bool at_q, at_driver, at_capture;
    // a figure of the setup deck, missing on the ngspice side where that deck failed
    bool setup;
};

// wire_delay has no member of its own, because it is formed from two paths. The setup figures come
// from the setup deck, which refuses a capture pin that crosses against the launch, so they carry no
// crossing of the path deck.
const std::vector<FigureRule>& rules()
{
    static const std::vector<FigureRule> table{
        {"arrival", &PathFigures::arrival, false, true, BoundOf::arrival, false, false, true, false},
        {"launch_delay", &PathFigures::launch_delay, true, false, BoundOf::stage_delay, true, false, false, false},
        {"driver_stage", &PathFigures::driver_stage, true, false, BoundOf::stage_delay, true, false, true, false},
        {"q_slew", &PathFigures::q_slew, true, false, BoundOf::stage_slew, true, false, false, false},
        {"d_slew", &PathFigures::d_slew, true, false, BoundOf::stage_slew, false, false, true, false},
        {"driver_delay", &PathFigures::driver_delay, false, false, BoundOf::stage_delay, true, true, false, false},
        {"driver_slew", &PathFigures::driver_slew, false, false, BoundOf::stage_slew, false, true, false, false},
        {"net_delay", &PathFigures::net_delay, false, false, BoundOf::stage_delay, false, true, true, false},
        {"setup_slack", &PathFigures::setup_slack, false, true, BoundOf::setup_slack, false, false, false, true},
        {"setup_time", &PathFigures::setup_time, false, false, BoundOf::constraint, false, false, false, true},
    };
    return table;
}

const Bound& bound_of(BoundOf which, const Bounds& bounds)
{
    switch (which) {
    case BoundOf::arrival: return bounds.arrival;
    case BoundOf::stage_delay: return bounds.stage_delay;
    case BoundOf::stage_slew: return bounds.stage_slew;
    case BoundOf::setup_slack: return bounds.setup_slack_flop;
    default: return bounds.constraint_unseen;
    }
}

std::string direction_word(int direction)
{
    return direction > 0 ? "rising" : "falling";
}

// The first node whose ngspice crossing runs against the edge, or an empty string
std::string wrong_node(const PathFigures& figures, bool rising, bool at_q, bool at_driver, bool at_capture)
{
    int want = rising ? 1 : -1;
    std::string launch = rising ? "a rising launch" : "a falling launch";
    if (at_q && figures.q_direction != want)
        return "Q crosses " + direction_word(figures.q_direction) + " on " + launch;
    if (at_driver && figures.driver_direction != want)
        return "the driver output crosses " + direction_word(figures.driver_direction) + " on " + launch;
    if (at_capture && figures.d_direction != want)
        return "the capture pin crosses " + direction_word(figures.d_direction) + " on " + launch;
    return "";
}

const PathTiming& timing_of(const std::map<std::string, PathTiming>& timings, const std::string& name,
                            const std::string& side)
{
    auto found = timings.find(name);
    if (found == timings.end())
        fail("path " + name + " has no " + side + " figures");
    return found->second;
}

std::string figure_words(const std::string& figure)
{
    if (figure == "launch_delay")
        return "launch stage delay";
    if (figure == "driver_stage")
        return "driver stage delay";
    if (figure == "q_slew")
        return "slew at Q";
    if (figure == "d_slew")
        return "slew at the capture pin";
    if (figure == "setup_slack")
        return "setup slack";
    std::string words = figure;
    for (char& c : words)
        if (c == '_')
            c = ' ';
    return words;
}

std::string comparison_text(const PathFigureComparison& row)
{
    if (!row.missing.empty())
        return figure_words(row.figure) + ", " + (row.edge == "rise" ? "rising" : "falling") + " launch, " + row.missing;
    char share[40] = "";
    if (row.figure != "setup_slack")
        std::snprintf(share, sizeof share, " (%+.1f%%)", 100 * row.error / std::fabs(row.ngspice));
    char text[300];
    std::snprintf(text, sizeof text, "%s, %s launch, OpenSTA %.2f ps against ngspice %.2f ps, %+.2f ps%s with %.2f ps allowed",
                  figure_words(row.figure).c_str(), row.edge == "rise" ? "rising" : "falling", row.sta * 1e12,
                  row.ngspice * 1e12, row.error * 1e12, share, row.allowed * 1e12);
    std::string out = text;
    if (!row.wrong_direction.empty())
        out += ", and in ngspice " + row.wrong_direction;
    return out;
}

}  // namespace

bool PathFigureComparison::holds() const
{
    return missing.empty() && wrong_direction.empty() && std::fabs(error) <= allowed;
}

double PathFigureComparison::share() const
{
    if (!missing.empty() || !wrong_direction.empty())
        return std::numeric_limits<double>::infinity();
    return std::fabs(error) / allowed;
}

PathComparison compare_paths(const std::vector<Path>& paths, const std::map<std::string, PathTiming>& ngspice,
                             const std::map<std::string, PathTiming>& sta, const std::string& calculator,
                             const Bounds& bounds)
{
    PathComparison comparison;
    comparison.calculator = calculator;
    for (const Path& path : paths) {
        std::string name = path.name();
        const PathTiming& spice_side = timing_of(ngspice, name, "ngspice");
        const PathTiming& sta_side = timing_of(sta, name, calculator);
        const PathTiming* spice_twin = nullptr;
        const PathTiming* sta_twin = nullptr;
        if (!path.twin) {
            spice_twin = &timing_of(ngspice, path.twin_name(), "ngspice twin");
            sta_twin = &timing_of(sta, path.twin_name(), calculator + " twin");
        }

        for (bool rising : {true, false}) {
            const PathFigures& spice = rising ? spice_side.rise : spice_side.fall;
            const PathFigures& timed = rising ? sta_side.rise : sta_side.fall;
            // A setup figure that either side lacks stands as missing, which never holds. Every other
            // figure must be there on both sides.
            auto add = [&](const std::string& figure, bool gated, bool gate, const Bound& bound, double model,
                           double reference, const std::string& wrong, bool setup) {
                std::string missing;
                if (!std::isfinite(model) || !std::isfinite(reference)) {
                    if (!setup)
                        fail("path " + name + " " + figure + " has no finite value");
                    missing = std::string("has no ") + (std::isfinite(reference) ? "OpenSTA" : "ngspice") + " figure";
                }
                PathFigureComparison row;
                row.path = name;
                row.edge = rising ? "rise" : "fall";
                row.figure = figure;
                row.gated = gated;
                row.gate = gate;
                row.sta = model;
                row.ngspice = reference;
                row.missing = missing;
                row.error = missing.empty() ? model - reference : std::numeric_limits<double>::quiet_NaN();
                row.allowed = bound.allowed(std::isfinite(reference) ? reference : 0);
                row.wrong_direction = wrong;
                comparison.figures.push_back(row);
            };

            for (const FigureRule& rule : rules())
                add(rule.name, rule.gated, rule.gate, bound_of(rule.bound, bounds), timed.*rule.member,
                    spice.*rule.member, wrong_node(spice, rising, rule.at_q, rule.at_driver, rule.at_capture),
                    rule.setup);

            // wire delay: the path's arrival less its twin's, formed the same way on both sides
            if (!path.twin) {
                const PathFigures& spice_zero = rising ? spice_twin->rise : spice_twin->fall;
                const PathFigures& timed_zero = rising ? sta_twin->rise : sta_twin->fall;
                std::string wrong = wrong_node(spice, rising, false, false, true);
                if (wrong.empty() && !wrong_node(spice_zero, rising, false, false, true).empty())
                    wrong = "twin: " + wrong_node(spice_zero, rising, false, false, true);
                add("wire_delay", true, false, bounds.stage_delay, timed.arrival - timed_zero.arrival,
                    spice.arrival - spice_zero.arrival, wrong, false);
            }
        }
    }
    return comparison;
}

std::string PathVerdict::reason(const std::string& run) const
{
    return miss_reason(misses, comparison_text(worst), run);
}

JudgedItem PathVerdict::item(const std::string& run) const
{
    return {key, holds, holds ? "" : reason(run), misses};
}

std::string PathVerdict::arrival_message() const
{
    return "the arrival misses the path bound: " + comparison_text(arrival);
}

std::string PathVerdict::slack_message() const
{
    return "the setup slack misses its bound: " + comparison_text(slack);
}

std::vector<PathVerdict> path_verdicts(const PathComparison& comparison, const std::vector<Path>& paths)
{
    std::vector<PathVerdict> verdicts;
    std::map<std::string, size_t> index;
    for (const Path& path : paths) {
        index[path.name()] = verdicts.size();
        PathVerdict verdict;
        verdict.name = path.name();
        verdict.key = path.key();
        verdicts.push_back(verdict);
    }
    std::vector<bool> gated_seen(verdicts.size(), false), arrival_seen(verdicts.size(), false),
        slack_seen(verdicts.size(), false);
    for (const PathFigureComparison& row : comparison.figures) {
        auto found = index.find(row.path);
        if (found == index.end())
            fail("path " + row.path + " is not in the path list");
        size_t n = found->second;
        PathVerdict& verdict = verdicts[n];
        if (row.gate && row.figure == "setup_slack") {
            if (!slack_seen[n] || row.share() > verdict.slack.share())
                verdict.slack = row;
            slack_seen[n] = true;
            verdict.slack_holds = verdict.slack_holds && row.holds();
        } else if (row.gate) {
            if (!arrival_seen[n] || row.share() > verdict.arrival.share())
                verdict.arrival = row;
            arrival_seen[n] = true;
            verdict.arrival_holds = verdict.arrival_holds && row.holds();
        } else if (row.gated) {
            if (!gated_seen[n] || row.share() > verdict.worst.share())
                verdict.worst = row;
            gated_seen[n] = true;
            verdict.holds = verdict.holds && row.holds();
            if (!row.holds())
                verdict.misses.push_back(row.figure + "/" + row.edge);
        }
    }
    for (size_t n = 0; n < verdicts.size(); ++n)
        if (!gated_seen[n] || !arrival_seen[n] || !slack_seen[n])
            fail("path " + verdicts[n].name + " has no compared figures");
    return verdicts;
}

std::vector<std::string> path_figure_names()
{
    return {"arrival", "launch_delay", "driver_stage", "q_slew", "d_slew", "wire_delay", "setup_slack",
            "driver_delay", "driver_slew", "net_delay", "setup_time"};
}

std::map<std::string, PathFigureComparison> worst_figures(const std::vector<const PathFigureComparison*>& rows)
{
    std::map<std::string, PathFigureComparison> worst;
    for (const PathFigureComparison* row : rows) {
        auto found = worst.find(row->figure);
        if (found == worst.end() || row->share() > found->second.share())
            worst[row->figure] = *row;
    }
    return worst;
}

std::string error_text(const PathFigureComparison& row)
{
    if (!row.missing.empty())
        return std::string("missing") + ((row.gated || row.gate) ? " MISS" : "");
    // the slack's bound has no percentage, and its share of a slack of nanoseconds says nothing
    char text[120];
    if (row.ngspice == 0 || row.figure == "setup_slack")
        std::snprintf(text, sizeof text, "%+.2f ps", row.error * 1e12);
    else
        std::snprintf(text, sizeof text, "%+.2f ps (%+.1f%%)", row.error * 1e12,
                      100 * row.error / std::fabs(row.ngspice));
    std::string out = text;
    if (!row.wrong_direction.empty())
        out += ", wrong direction";
    if ((row.gated || row.gate) && !row.holds())
        out += " MISS";
    return out;
}

}  // namespace headtail
