#include "path/flow.hpp"

#include "kit/error.hpp"
#include "liberty/cells.hpp"
#include "path/compare.hpp"
#include "path/deck.hpp"
#include "path/path.hpp"
#include "path/setup.hpp"
#include "path/slack_bound.hpp"
#include "path/step.hpp"
#include "path/sta.hpp"
#include "path/views.hpp"
#include "report/listing.hpp"
#include "report/pending.hpp"
#include "spice/batch.hpp"
#include "sta/run.hpp"
#include "stage/stage.hpp"
#include "wire/spef.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <map>
#include <sstream>
#include <tuple>

namespace headtail {

namespace fs = std::filesystem;

namespace {

std::string figure_heading(const std::string& figure)
{
    static const std::map<std::string, std::string> headings{
        {"arrival", "arrival"},          {"launch_delay", "launch stage"}, {"driver_stage", "driver stage"},
        {"q_slew", "slew at Q"},         {"d_slew", "slew at D"},          {"wire_delay", "wire delay"},
        {"driver_delay", "driver delay"}, {"driver_slew", "driver slew"},  {"net_delay", "net delay"},
        {"setup_slack", "setup slack"},  {"setup_time", "setup time"}};
    return headings.at(figure);
}

// picoseconds with two decimals, or the given text where the value is missing
std::string value_text(double seconds, const char* missing)
{
    if (!std::isfinite(seconds))
        return missing;
    char text[40];
    std::snprintf(text, sizeof text, "%.2f", seconds * 1e12);
    return text;
}

std::string both_sides(const PathFigureComparison& row)
{
    return value_text(row.sta, "-") + " / " + value_text(row.ngspice, "-") + ", " + error_text(row);
}

std::string length_text(double length_um)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g um", length_um);
    return text;
}

const char* const half_step = " at half step";

// The path decks, those of the step check and the setup decks of every path, in one batch
struct PathDecks {
    DeckBatch batch;
    std::vector<Path> step_paths;
    PathSetupJobs searches;
    std::vector<size_t> places;   // of the setup decks in the batch
};

PathDecks path_decks(const CharacterizeSetup& setup, const PathPlan& plan, const std::vector<Path>& paths)
{
    PathDecks decks;
    decks.batch.add(path_deck_jobs(setup, paths, plan.clock_slew, plan.segments), "path deck");
    CharacterizeSetup half = setup;
    half.grid.path_step_limit = setup.grid.path_step_limit / 2;
    if (plan.capture.empty())
        fail("paths: the plan names no capture flop");
    decks.step_paths = step_check_paths(paths, plan.capture.front());
    decks.batch.add(path_deck_jobs(half, decks.step_paths, plan.clock_slew, plan.segments, half_step),
                    "path step deck");
    decks.searches = path_setup_jobs(setup, paths, plan.clock_slew, plan.segments);
    for (const SpiceJob& job : decks.searches.jobs)
        decks.places.push_back(decks.batch.add(job));
    return decks;
}

// ngspice figures of every path, with the setup figures of the setup decks that passed. A setup deck
// that fails leaves its paths without setup figures, so each of them fails the slack gate by name
// and the other paths are still judged; its message goes to search_failures.
std::map<std::string, PathTiming> simulate_path_decks(const CharacterizeSetup& setup, const PathPlan& plan,
                                                 const std::vector<Path>& paths, PathDecks& decks,
                                                 SpiceRunner& runner, std::vector<std::string>& search_failures,
                                                 std::vector<std::string>& step_failures, std::ostream& log)
{
    DeckBatch& batch = decks.batch;
    const PathSetupJobs& searches = decks.searches;
    batch.run(runner);

    std::map<std::string, PathTiming> ngspice;
    for (const Path& path : paths) {
        const ItemPoint& found = batch.point(path.name());
        ngspice[path.name()] = path_timing(found.point, setup.header, setup.vdd, path, found.deck);
    }

    // step check
    std::map<std::string, PathTiming> fine;
    std::vector<std::string> names;
    for (const Path& path : decks.step_paths) {
        const ItemPoint& found = batch.point(path.name() + half_step);
        fine[path.name()] = path_timing(found.point, setup.header, setup.vdd, path, found.deck);
        names.push_back(path.name());
    }
    PathStepChange largest = largest_path_step_change(names, ngspice, fine);
    bool step_holds = path_step_holds(largest, setup.grid.path_step_agreement);
    char line[400];
    std::snprintf(line, sizeof line,
                  "step paths: %zu paths into %s at the %.2f ps step against %.2f ps, largest change %s %s %+.3f ps "
                  "at %s, allowed %.2f ps -> %s\n",
                  names.size(), plan.capture.front().c_str(), setup.grid.path_step_limit / 2 * 1e12,
                  setup.grid.path_step_limit * 1e12, largest.figure.c_str(), largest.edge.c_str(), largest.change * 1e12,
                  largest.path.c_str(), setup.grid.path_step_agreement * 1e12, step_holds ? "ok" : "MISS");
    log << line;
    if (!step_holds)
        step_failures.push_back(std::string(line, std::strlen(line) - 1));

    for (size_t j = 0; j < searches.jobs.size(); ++j) {
        const SpiceResult& result = batch.result(decks.places[j]);
        const std::string& job = searches.jobs[j].name;
        if (!result.ok) {
            search_failures.push_back("setup deck " + job + " failed: " + result.error);
            log << "setup deck " << job << " failed: " << result.error << "\n";
            continue;
        }
        std::vector<PathSetup> found = read_path_setup(result.lines, searches.plans[j], setup.header, setup.vdd,
                                                       searches.paths[j], searches.rising[j], job);
        for (size_t k = 0; k < found.size(); ++k) {
            const PathSetup& search = found[k];
            PathTiming& timing = ngspice.at(searches.paths[j][k].name());
            PathFigures& figures = searches.rising[j] ? timing.rise : timing.fall;
            figures.setup_slack = search.slack(plan.clock_period);
            figures.setup_time = search.failing;
            figures.capture_edge = plan.clock_period;
            char text[400];
            std::snprintf(text, sizeof text,
                          "setup %s %s: arrival %.2f ps, D slew %.2f ps, setup %.2f ps (last failing %.2f ps), latest "
                          "failing capture edge %.2f ps, slack %.2f ps\n",
                          searches.paths[j][k].name().c_str(), searches.rising[j] ? "rise" : "fall",
                          search.arrival * 1e12, search.d_slew * 1e12, search.setup * 1e12, search.failing * 1e12,
                          search.latest_failing_edge() * 1e12, figures.setup_slack * 1e12);
            log << text;
        }
    }
    return ngspice;
}

// One Verilog netlist, SDC and SPEF of every path in folder; returns their common base name
std::string write_path_views(const CharacterizeSetup& setup, const PathPlan& plan, const std::vector<Path>& paths,
                             const std::string& folder)
{
    fs::create_directories(folder);
    std::string base = (fs::absolute(folder) / "paths").string();
    write_atomically(base + ".v", path_verilog("paths", paths));
    write_atomically(base + ".sdc", path_sdc(paths, plan.clock_slew, plan.clock_period, setup.header.time_scale()));
    write_atomically(base + ".spef", spef_text("paths", path_nets(paths)));
    return base;
}

// OpenSTA's figures of every path under every calculator, from the views at base
StaPathResults time_paths(const std::vector<Path>& paths, const std::string& liberty, const std::string& folder,
                          const std::string& base)
{
    std::string list;
    for (const Path& path : paths)
        list += (list.empty() ? "" : " ") + path.name();
    std::string json = run_sta({"time_paths.tcl",
                                "PATH",
                                {{"LIB", fs::absolute(liberty).string()},
                                 {"VERILOG", base + ".v"},
                                 {"TOP", "paths"},
                                 {"SDC", base + ".sdc"},
                                 {"SPEF", base + ".spef"},
                                 {"NAMES", list}}},
                               folder, base);
    return read_path_json(json);
}

// The comparison under every calculator: the CSV, the worst of each figure per calculator for the
// report, and the comparison under the sign-off calculator
struct PathComparisons {
    std::string figures;
    std::string others;
    PathComparison signoff;
};

PathComparisons compare_every_calculator(const std::vector<Path>& paths, const std::map<std::string, Path>& by_name,
                                         const std::map<std::string, PathTiming>& ngspice,
                                         const StaPathResults& timed, const Bounds& bounds)
{
    std::ostringstream figures, others;
    figures << "calculator,path,launch,driver,family,length_um,capture,edge,figure,gated,sta_ps,ngspice_ps,error_ps,"
               "allowed_ps,direction,holds\n";
    others << "| calculator |";
    for (const std::string& figure : path_figure_names())
        others << " " << figure_heading(figure) << " |";
    others << "\n|---|";
    for (size_t n = 0; n < path_figure_names().size(); ++n)
        others << "---|";
    others << "\n";
    PathComparisons out;
    char line[500];
    auto number = [](double seconds) {
        char text[40];
        std::snprintf(text, sizeof text, "%.4f", seconds * 1e12);
        return std::isfinite(seconds) ? std::string(text) : std::string();
    };
    for (const std::string& calculator : timed_calculators()) {
        auto found = timed.find(calculator);
        if (found == timed.end())
            fail("sta/time_paths.tcl gave no figures under " + calculator);
        PathComparison comparison = compare_paths(paths, ngspice, found->second, calculator, bounds);
        std::vector<const PathFigureComparison*> rows;
        for (const PathFigureComparison& row : comparison.figures) {
            rows.push_back(&row);
            const Path& path = by_name.at(row.path);
            bool judged = row.gated || row.gate;
            std::snprintf(line, sizeof line, "%s,%s,%s,%s,%s,%g,%s,%s,%s,%s,%s,%s,%s,%s,%s,%s\n",
                          calculator.c_str(), row.path.c_str(), path.launch.c_str(), path.driver.c_str(),
                          path.twin ? "" : path.wire.family.c_str(), path.twin ? 0.0 : path.wire.length_um,
                          path.capture.c_str(), row.edge.c_str(), row.figure.c_str(),
                          row.gate ? "gate" : (row.gated ? "yes" : "no"), number(row.sta).c_str(),
                          number(row.ngspice).c_str(), number(row.error).c_str(),
                          judged ? std::to_string(row.allowed * 1e12).c_str() : "",
                          row.wrong_direction.empty() ? "right" : "wrong", judged ? (row.holds() ? "yes" : "no") : "");
            figures << line;
        }
        auto worst = worst_figures(rows);
        others << "| " << calculator << (calculator == bounds.delay_calculator ? " (sign-off)" : "") << " |";
        for (const std::string& figure : path_figure_names())
            others << " " << (worst.count(figure) ? error_text(worst.at(figure)) : "-") << " |";
        others << "\n";
        if (calculator == bounds.delay_calculator)
            out.signoff = comparison;
    }
    out.figures = figures.str();
    out.others = others.str();
    return out;
}

// The path check: the arrival and slack gates, and the listing of stage figures that miss
struct PathCheck {
    std::vector<std::string> failing;
    std::vector<std::string> messages;
    std::vector<JudgedItem> items;
    int listed_misses = 0;
    size_t outside = 0;
    bool passes() const { return failing.empty(); }
};

PathCheck check_paths(const std::vector<PathVerdict>& verdicts, const std::vector<PendingRow>& pending,
                      const std::string& pending_path, const std::set<std::string>& scope,
                      const PathSelection& selection, const std::vector<std::string>& search_failures,
                      const std::vector<std::string>& step_failures, const std::string& run)
{
    PathCheck out;
    for (const PathVerdict& verdict : verdicts)
        out.items.push_back(verdict.item(run));
    ListingCheck check = check_listing(out.items, pending, "path", path_key_pattern, pending_path, &scope,
                                       selection.left_out);
    out.failing = check.failing;
    out.messages = check.messages;
    out.listed_misses = check.listed_misses;
    out.outside = check.outside.size();
    auto fail_gate = [&](const PathVerdict& verdict, const std::string& message) {
        if (std::find(out.failing.begin(), out.failing.end(), verdict.key) == out.failing.end())
            out.failing.push_back(verdict.key);
        out.messages.push_back(verdict.key + ": " + message + " (an accuracy gate, never listed)");
    };
    for (const PathVerdict& verdict : verdicts) {
        if (!verdict.arrival_holds)
            fail_gate(verdict, verdict.arrival_message());
        if (!verdict.slack_holds)
            fail_gate(verdict, verdict.slack_message());
    }
    for (const std::string& failure : search_failures)
        out.messages.push_back(failure);
    for (const std::string& failure : step_failures) {
        out.failing.push_back("path step check");
        out.messages.push_back(failure);
    }
    for (const std::string& row : selection.missing_rows) {
        out.failing.push_back(row);
        out.messages.push_back("paths were left out for a cell whose row " + row + " is not in " + pending_path);
    }
    return out;
}

std::string check_summary(const PathCheck& check, size_t judged, const Bounds& bounds, const std::string& pending)
{
    char line[500];
    if (check.passes()) {
        std::snprintf(line, sizeof line,
                      "path check under %s: %zu paths judged, every arrival within %g%% and every setup slack within "
                      "%g ps, %d miss a stage figure and are listed in %s -> ok\n",
                      bounds.delay_calculator.c_str(), judged, bounds.arrival.pct,
                      bounds.setup_slack_flop.floor * 1e12, check.listed_misses, pending.c_str());
        std::string summary = line;
        if (check.outside > 0)
            summary += "  " + std::to_string(check.outside) + " path rows of " + pending +
                       " name paths outside this plan, and the same-run check holds them to the run of the "
                       "committed Liberty\n";
        return summary;
    }
    std::string summary = "path check under " + bounds.delay_calculator + " failed on " +
                          std::to_string(check.failing.size()) + (check.failing.size() == 1 ? " path:" : " paths:");
    for (const std::string& key : check.failing)
        summary += " " + key;
    summary += "\n";
    for (const std::string& message : check.messages)
        summary += "  " + message + "\n";
    return summary;
}

std::string path_report(const CharacterizeSetup& setup, const Plan& plan, const std::vector<Path>& paths,
                        const std::map<std::string, Path>& by_name, const std::set<std::string>& pending_keys,
                        const PathSelection& selection, const PathComparisons& compared,
                        const std::vector<SlackDerivation>& derivations, const std::string& summary,
                        const std::string& rows)
{
    const Bounds& bounds = setup.bounds;
    std::ostringstream report;
    report << "Each path is a launch flop whose Q drives the driver's input, a ladder of " << plan.paths.segments
           << " pi segments, and the D pin of the capture flop, with one ideal clock of "
           << plan.paths.clock_slew * 1e12 << " ps slew on both flops. Each wired path has a zero-length twin with "
           << "the same cells and no wire, and the wire delay is the arrival of the path less that of its twin on "
           << "both sides. The paths are simulated in ngspice and timed by OpenSTA from the run's Liberty, Verilog, "
           << "SDC and SPEF. Times are in ps and count from the launch clock's 50% crossing, and each error is "
           << "OpenSTA's figure less ngspice's.\n\n"
           << "Under the sign-off calculator " << bounds.delay_calculator << " the arrival is held to "
           << bounds.arrival.pct << "%, an accuracy gate that fails the run. The launch stage (CLK to Q), the "
           << "driver stage (Q to the capture pin), the slews at Q and at the capture pin and the wire delay are held "
           << "to the stage bound (" << bounds.stage_delay.pct << "% or " << bounds.stage_delay.floor * 1e12
           << " ps, whichever is larger), and a path that misses one stands in " << plan.pending
           << " as a path: row. The split at the driver output is shown without a bound, as for the wire stages. "
           << "An ngspice crossing against the launch edge is a miss whatever its value.\n\n"
           << "Each launch edge is captured one clock period (" << plan.paths.clock_period * 1e9
           << " ns) later. OpenSTA's setup "
           << "slack is that capture edge less the setup time of the Liberty table less the arrival. In ngspice "
           << "a setup deck bisects the capture flop's clock edge with the criterion of the Liberty's setup tables "
           << "(Q takes the new value with at most 10% more clock-to-Q than with a 2 ns setup), and the slack is "
           << "the capture edge less the latest capture edge that fails, both counted from the launch clock. Its "
           << "setup time below is that failing edge less the setup deck's arrival at the capture pin. The slack "
           << "is held to " << bounds.setup_slack_flop.floor * 1e12 << " ps for the flop class under "
           << bounds.delay_calculator << ", an accuracy gate that fails the run. That bound is the sum of what the "
           << "gated figures allow on the longest path: the stage bound of the launch stage, of the driver stage "
           << "and of the setup time of the table, and the table's slope over the stage bound of the capture-pin "
           << "slew. The next section takes that sum again for each capture flop of this run.\n\n";
    if (!derivations.empty()) {
        report << "## Setup slack bound by capture flop\n\n"
               << "The sum is taken from OpenSTA's figures under " << bounds.delay_calculator << " on this run's "
               << "Liberty, on the wired path of each capture flop with the latest arrival, for its launch edge with "
               << "the larger sum. Each term gives the allowance and, after the slash, the figure it is taken of, in "
               << "ps. The flop class's bound stays at " << bounds.setup_slack_flop.floor * 1e12 << " ps.\n\n"
               << "| capture | path | launch | launch stage | driver stage | setup time | slope x slew | sum |\n"
               << "|---|---|---|---|---|---|---|---|\n";
        for (const SlackDerivation& d : derivations) {
            char row[400];
            std::snprintf(row, sizeof row, "| %s | %s | %s | %.2f / %.1f | %.2f / %.1f | %.2f / %.1f | %.3f x %.2f = %.2f | "
                                           "%.2f%s |\n",
                          d.capture.c_str(), d.path.c_str(), d.edge.c_str(), d.launch_term * 1e12, d.launch_delay * 1e12,
                          d.driver_term * 1e12, d.driver_stage * 1e12, d.setup_term * 1e12, d.setup_time * 1e12,
                          d.slope, d.slew_allowed * 1e12, d.slew_term * 1e12, d.sum() * 1e12,
                          d.sum() > bounds.setup_slack_flop.floor ? ", over the bound" : "");
            report << row;
        }
        report << "\n";
    }
    if (!selection.dropped.empty()) {
        report << "## Paths left out\n\n";
        for (const std::string& dropped : selection.dropped)
            report << "- " << dropped << "\n";
        report << "\n";
    }
    report << "## Path check\n\n" << summary << "\n";
    if (!rows.empty())
        report << "Rows of the paths that miss a stage figure, written to `path_rows.txt` beside this report and "
               << "copied into " << plan.pending << " by `headtail copy-rows path FILE " << plan.pending << "`:\n\n```\n"
               << rows << "```\n\n";
    if (paths.empty())
        return report.str();

    // wire stages the paths pass through
    std::vector<std::string> stage_rows;
    for (const Path& path : paths) {
        if (path.twin)
            continue;
        std::string key = stage_key(path.driver, path.wire.family, path.wire.length_um);
        if (pending_keys.count(key))
            stage_rows.push_back(path.key() + " runs through the listed wire stage " + key);
    }
    if (!stage_rows.empty()) {
        report << "Listed wire stages on these paths:\n\n";
        for (const std::string& row : stage_rows)
            report << "- " << row << "\n";
        report << "\n";
    }

    // every path and edge under the sign-off calculator
    std::map<std::pair<std::string, std::string>, std::map<std::string, const PathFigureComparison*>> cells_of;
    for (const PathFigureComparison& row : compared.signoff.figures)
        cells_of[{row.path, row.edge}][row.figure] = &row;
    auto table = [&](const std::vector<std::string>& columns) {
        report << "| path | launch |";
        for (const std::string& figure : columns)
            report << " " << figure_heading(figure) << " |";
        report << "\n|---|---|";
        for (size_t n = 0; n < columns.size(); ++n)
            report << "---|";
        report << "\n";
        for (const Path& path : paths)
            for (const char* edge : {"rise", "fall"}) {
                const auto& row = cells_of.at({path.name(), edge});
                report << "| " << path.name() << " | " << edge << " |";
                for (const std::string& figure : columns)
                    report << " " << (row.count(figure) ? both_sides(*row.at(figure)) : "-") << " |";
                report << "\n";
            }
        report << "\n";
    };
    report << "## Every path under " << bounds.delay_calculator << "\n\n"
           << "Each cell gives OpenSTA / ngspice in ps and the error.\n\n";
    table({"arrival", "launch_delay", "driver_stage", "q_slew", "d_slew", "wire_delay", "setup_slack"});
    report << "The split at the driver output and the setup time, reported without a bound:\n\n";
    table({"driver_delay", "driver_slew", "net_delay", "setup_time"});

    // the driver stages of each launch flop side by side, because a stronger Q drives the driver's
    // input with a faster edge
    std::vector<std::string> launches;
    for (const Path& path : paths)
        if (std::find(launches.begin(), launches.end(), path.launch) == launches.end())
            launches.push_back(path.launch);
    if (launches.size() > 1) {
        using Place = std::tuple<std::string, std::string, double, std::string>;
        std::vector<Place> places;
        std::map<std::pair<Place, std::string>, const Path*> launched;
        for (const Path& path : paths) {
            Place place{path.driver, path.twin ? "twin" : path.wire.family, path.twin ? 0.0 : path.wire.length_um,
                        path.capture};
            if (std::find(places.begin(), places.end(), place) == places.end())
                places.push_back(place);
            launched[{place, path.launch}] = &path;
        }
        report << "## Driver stages by launch flop under " << bounds.delay_calculator << "\n\n"
               << "The slew at Q in ngspice and the driver stage's error, rising and falling launch, for each launch "
               << "flop of the same driver, wire and capture flop.\n\n| driver | family | length | capture |";
        for (const std::string& launch : launches)
            report << " " << launch << " slew at Q | " << launch << " driver stage |";
        report << "\n|---|---|---|---|";
        for (size_t n = 0; n < launches.size(); ++n)
            report << "---|---|";
        report << "\n";
        for (const Place& place : places) {
            const auto& [driver, family, length, capture] = place;
            report << "| " << driver << " | " << family << " | " << (family == "twin" ? "-" : length_text(length))
                   << " | " << capture << " |";
            for (const std::string& launch : launches) {
                auto found = launched.find({place, launch});
                if (found == launched.end()) {
                    report << " - | - |";
                    continue;
                }
                std::string slews, errors;
                for (const char* edge : {"rise", "fall"}) {
                    const auto& row = cells_of.at({found->second->name(), edge});
                    char text[64];
                    std::snprintf(text, sizeof text, "%s%.2f", slews.empty() ? "" : " / ",
                                  row.count("q_slew") ? row.at("q_slew")->ngspice * 1e12 : NAN);
                    slews += text;
                    std::snprintf(text, sizeof text, "%s%+.2f%s", errors.empty() ? "" : " / ",
                                  row.count("driver_stage") ? row.at("driver_stage")->error * 1e12 : NAN,
                                  row.count("driver_stage") && !row.at("driver_stage")->holds() ? " MISS" : "");
                    errors += text;
                }
                report << " " << slews << " | " << errors << " |";
            }
            report << "\n";
        }
        report << "\n";
    }

    // worst per family and length under the sign-off calculator
    std::map<std::pair<std::string, double>, std::vector<const PathFigureComparison*>> groups;
    for (const PathFigureComparison& row : compared.signoff.figures) {
        const Path& path = by_name.at(row.path);
        groups[{path.twin ? "twin" : path.wire.family, path.twin ? 0.0 : path.wire.length_um}].push_back(&row);
    }
    report << "## Worst per family and length under " << bounds.delay_calculator << "\n\n"
           << "The worst error of each figure over the drivers and both launch edges, picked by its share of its "
           << "bound.\n\n| family | length |";
    for (const std::string& figure : path_figure_names())
        report << " " << figure_heading(figure) << " |";
    report << "\n|---|---|";
    for (size_t n = 0; n < path_figure_names().size(); ++n)
        report << "---|";
    report << "\n";
    for (const auto& [group, rows_of_group] : groups) {
        auto worst = worst_figures(rows_of_group);
        report << "| " << group.first << " | " << (group.first == "twin" ? "-" : length_text(group.second)) << " |";
        for (const std::string& figure : path_figure_names())
            report << " " << (worst.count(figure) ? error_text(worst.at(figure)) : "-") << " |";
        report << "\n";
    }
    report << "\n## Worst of each figure per calculator\n\n" << compared.others;
    return report.str();
}

}  // namespace

PathSimulation simulate_paths(const CharacterizeSetup& setup, const Plan& plan, const std::vector<WireFamily>& families,
                              const std::vector<CellDescription>& cells, SpiceRunner& runner)
{
    PathSimulation simulation;
    simulation.planned = plan_paths(plan.paths, families, cells);
    if (simulation.planned.empty())
        return simulation;
    PathDecks decks = path_decks(setup, plan.paths, simulation.planned);
    std::ostringstream log;
    simulation.ngspice =
        simulate_path_decks(setup, plan.paths, simulation.planned, decks, runner, simulation.search_failures,
                            simulation.step_failures, log);
    simulation.log = log.str();
    return simulation;
}

PathRun run_paths(const CharacterizeSetup& setup, const Plan& plan, const PathSimulation& simulation,
                  const std::string& liberty, const std::set<std::string>& liberty_cells, const std::string& folder,
                  const std::string& run, const std::string& command, std::ostream& log)
{
    const Bounds& bounds = setup.bounds;
    check_signoff_calculator(bounds.delay_calculator, plan.bounds);
    std::vector<PendingRow> pending = read_pending(plan.pending);
    std::set<std::string> pending_keys;
    for (const PendingRow& row : pending)
        pending_keys.insert(row.key);

    // paths whose cells are all in the written Liberty, before any view is written
    log << simulation.log;
    const std::vector<Path>& planned = simulation.planned;
    std::set<std::string> scope;
    for (const Path& path : planned)
        scope.insert(path.key());
    PathSelection selection = select_paths(planned, liberty_cells, setup.corner.name, pending_keys);
    for (const std::string& line : selection.dropped)
        log << line << "\n";
    const std::vector<Path>& paths = selection.kept;
    std::map<std::string, Path> by_name;
    for (const Path& path : paths)
        by_name[path.name()] = path;

    const std::vector<std::string>& search_failures = simulation.search_failures;
    PathComparisons compared;
    std::vector<PathVerdict> verdicts;
    std::vector<SlackDerivation> derivations;
    if (!paths.empty()) {
        std::map<std::string, PathTiming> ngspice;
        for (const Path& path : paths)
            ngspice[path.name()] = simulation.ngspice.at(path.name());
        std::string views = write_path_views(setup, plan.paths, paths, folder);
        StaPathResults timed = time_paths(paths, liberty, folder, views);
        compared = compare_every_calculator(paths, by_name, ngspice, timed, bounds);
        verdicts = path_verdicts(compared.signoff, paths);

        // the slack bound's sum on each capture flop's longest path, from the tables of this Liberty
        std::map<std::pair<std::string, std::string>, Table2D> tables;
        for (const Path& path : paths)
            for (const char* edge : {"rise", "fall"})
                if (!path.twin && !tables.count({path.capture, edge}))
                    tables[{path.capture, edge}] =
                        read_constraint_table(liberty, path.capture, path.capture_pins.data, path.capture_pins.clock,
                                              "setup_rising", std::string(edge) + "_constraint");
        auto timing = timed.find(bounds.delay_calculator);
        if (timing == timed.end())
            fail("paths: OpenSTA gave no figures under " + bounds.delay_calculator);
        derivations = derive_slack_bounds(paths, timing->second, tables, plan.paths.clock_slew, bounds.stage_delay,
                                          bounds.stage_slew);
        for (const SlackDerivation& derivation : derivations)
            log << derivation_text(derivation, bounds.setup_slack_flop.floor) << "\n";
    } else {
        log << "paths: none of the plan's paths has all its cells in the written Liberty\n";
    }

    PathCheck check =
        check_paths(verdicts, pending, plan.pending, scope, selection, search_failures, simulation.step_failures, run);
    std::string summary = check_summary(check, verdicts.size(), bounds, plan.pending);
    log << summary;

    PathRun outcome;
    outcome.holds = check.passes();
    outcome.rows = missing_rows(check.items);
    outcome.figures = compared.figures;
    outcome.report = "# Paths\n\nGenerated by `" + command + "` from run " + run + ", corner " + setup.corner.name +
                     ".\n\n" + path_report(setup, plan, paths, by_name, pending_keys, selection, compared, derivations,
                                           summary, outcome.rows);
    return outcome;
}

}  // namespace headtail
