#include "stage/flow.hpp"

#include "kit/error.hpp"
#include "report/listing.hpp"
#include "report/pending.hpp"
#include "spice/batch.hpp"
#include "sta/run.hpp"
#include "stage/compare.hpp"
#include "stage/deck.hpp"
#include "stage/views.hpp"
#include "wire/spef.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <sstream>

namespace headtail {

namespace fs = std::filesystem;

namespace {

std::string figure_text(const Worst& worst, bool gated)
{
    if (worst.empty)
        return "-";
    char text[120];
    double error = worst.at.model - worst.at.reference;
    if (gated)
        std::snprintf(text, sizeof text, "%+.2f ps (%+.1f%%, %.2f of the bound)%s", error * 1e12,
                      100 * error / std::fabs(worst.at.reference), worst.ratio, worst.holds() ? "" : " MISS");
    else
        std::snprintf(text, sizeof text, "%+.2f ps (%+.1f%%)", error * 1e12, 100 * error / std::fabs(worst.at.reference));
    return text;
}

std::string length_text(double length_um)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g um", length_um);
    return text;
}

// One Verilog netlist, SDC and SPEF of every stage in folder; returns their common base name
std::string write_stage_views(const CharacterizeSetup& setup, const std::vector<Stage>& stages,
                              const std::string& folder)
{
    fs::create_directories(folder);
    std::string base = (fs::absolute(folder) / "stages").string();
    write_atomically(base + ".v", stage_verilog("stages", stages));
    write_atomically(base + ".sdc", stage_sdc(stages, setup.header.time_scale()));
    std::vector<WireNet> nets;
    for (const Stage& stage : stages)
        nets.push_back(stage_net(stage));
    write_atomically(base + ".spef", spef_text("stages", nets));
    return base;
}

// OpenSTA's figures of every stage under every calculator, from the views at base
StaStageResults time_stages(const std::vector<Stage>& stages, const std::string& liberty, const std::string& folder,
                            const std::string& base)
{
    std::vector<std::string> names;
    std::string list;
    for (const Stage& stage : stages) {
        names.push_back(stage.name);
        list += (list.empty() ? "" : " ") + stage.name;
    }
    std::string json = run_sta({"time_stages.tcl",
                                "STAGE",
                                {{"LIB", fs::absolute(liberty).string()},
                                 {"VERILOG", base + ".v"},
                                 {"TOP", "stages"},
                                 {"SDC", base + ".sdc"},
                                 {"SPEF", base + ".spef"},
                                 {"NAMES", list}}},
                               folder, base);
    return read_stage_json(json, timed_calculators(), names);
}

// The comparison under every calculator: the CSV, the log lines, the tables of the report and the
// verdicts under the sign-off calculator
struct StageComparisons {
    std::string figures;
    std::string tables;
    std::vector<StageVerdict> verdicts;
};

StageComparisons compare_every_calculator(const std::vector<StageTiming>& ngspice, const StaStageResults& timed,
                                          const std::map<std::string, Stage>& by_name, const Bounds& bounds,
                                          std::ostream& log)
{
    std::ostringstream tables, figures;
    figures << "calculator,stage,driver,family,length_um,input_slew_ps,edge,figure,gated,sta_ps,ngspice_ps,error_ps,"
               "allowed_ps,holds\n";
    StageComparisons out;
    char line[400];
    for (const std::string& calculator : timed_calculators()) {
        StageComparison comparison =
            compare_stages(ngspice, timed, calculator, bounds.stage_delay, bounds.stage_slew);
        bool signoff = calculator == bounds.delay_calculator;
        for (const FigureComparison& figure : comparison.figures) {
            const Stage& stage = by_name.at(figure.stage);
            std::snprintf(line, sizeof line, "%s,%s,%s,%s,%g,%g,%s,%s,%s,%.4f,%.4f,%.4f,%s,%s\n", calculator.c_str(),
                          figure.stage.c_str(), stage.driver.c_str(), stage.wire.family.c_str(), stage.wire.length_um,
                          stage.input_slew * 1e12, figure.edge.c_str(), figure.figure.c_str(),
                          figure.gated ? "yes" : "no", figure.sta * 1e12, figure.ngspice * 1e12, figure.error * 1e12,
                          figure.gated ? std::to_string(figure.allowed * 1e12).c_str() : "",
                          figure.gated ? (figure.holds() ? "yes" : "no") : "");
            figures << line;
        }
        std::snprintf(line, sizeof line, "stages %s%s: %zu figures, worst gated %s at %s -> %s\n", calculator.c_str(),
                      signoff ? " (sign-off)" : "", comparison.figures.size(),
                      figure_text(comparison.worst, true).c_str(), comparison.worst.at.where.c_str(),
                      comparison.holds() ? "within the bound" : (signoff ? "misses, judged by the stage check"
                                                                          : "outside the bound, not gated"));
        log << line;

        tables << "\n## " << calculator << (signoff ? " (sign-off)" : "") << "\n\n"
               << "| family | length | stage delay | receiver slew | driver delay | driver slew | net delay |\n"
               << "|---|---|---|---|---|---|---|\n";
        for (const GroupWorst& group : worst_per_group(comparison, by_name))
            tables << "| " << group.family << " | " << length_text(group.length_um) << " | "
                   << figure_text(group.stage_delay, true) << " | " << figure_text(group.receiver_slew, true) << " | "
                   << figure_text(group.driver_delay, false) << " | " << figure_text(group.driver_slew, false)
                   << " | " << figure_text(group.net_delay, false) << " |\n";
        if (!comparison.fallbacks.empty()) {
            tables << "\nNot simulated from the CCS tables:";
            for (const std::string& fallback : comparison.fallbacks)
                tables << " " << fallback;
            tables << "\n";
        }
        if (signoff)
            out.verdicts = stage_verdicts(comparison, by_name);
    }
    out.figures = figures.str();
    out.tables = tables.str();
    return out;
}

std::string stage_report(const CharacterizeSetup& setup, const Plan& plan, const std::string& run,
                         const std::string& command, const StageSelection& selection,
                         const std::vector<StageVerdict>& verdicts, const std::string& rows,
                         const std::string& summary, const std::string& tables)
{
    const Bounds& bounds = setup.bounds;
    std::ostringstream report;
    report << "# Wire stages\n\n"
           << "Generated by `" << command << "` from run " << run << ", corner " << setup.corner.name
           << ". Each stage is a driver, a ladder of " << plan.stages.segments
           << " pi segments and the A pin of sg13g2_buf_4. The driver's input is driven by "
           << setup.input_edge.source << ", stretched so that its 20% to 80% time is the stage's input slew, "
           << "as in the combinational sweeps of the Liberty. Each stage is simulated in ngspice and timed by "
           << "OpenSTA from the run's Liberty, Verilog, SDC and SPEF.\n\n"
           << "The gated figures of a stage are its delay, from the driver input to the receiver pin, and the slew "
           << "at the receiver pin, because these are what the next stage sees. Each is held to the specification's "
           << "stage bound (" << bounds.stage_delay.pct << "% or " << bounds.stage_delay.floor * 1e12
           << " ps for the delay, " << bounds.stage_slew.pct << "% or " << bounds.stage_slew.floor * 1e12
           << " ps for the slew, whichever is larger) under the sign-off calculator " << bounds.delay_calculator
           << ". The split at the driver output (driver delay, driver slew and net delay) is shown beside them "
           << "without a bound, because a wire's resistance shields the driver, so its output is no ramp and each "
           << "calculator splits the stage at that pin by its own convention. Every calculator reads the detailed "
           << "SPEF afresh after it is selected, so dmp_ceff_two_pole times its own two-pole reduction. "
           << "`read_spef -reduce` does not serve it, because in OpenSTA 3.1.0 it leaves a pi Elmore model, on which "
           << "dmp_ceff_two_pole gives no net delay. Each table cell gives "
           << "the worst error of OpenSTA against ngspice over both drivers, both edges and every input slew of "
           << "that family and length, with its share of the bound for the gated figures.\n\n";
    if (!selection.dropped.empty()) {
        report << "## Stages left out\n\n";
        for (const std::string& dropped : selection.dropped)
            report << "- " << dropped << "\n";
        report << "\n";
    }
    report << "## Trust lengths under " << bounds.delay_calculator << "\n\n"
           << "The trust length is the longest length on the grid up to which every stage holds on both edges and "
           << "every input slew.\n\n"
           << "| driver | family | trust length | first miss | holding beyond the first miss |\n"
           << "|---|---|---|---|---|\n";
    for (const TrustLength& trust : trust_lengths(verdicts)) {
        std::string beyond;
        for (double length : trust.holding_beyond)
            beyond += (beyond.empty() ? "" : ", ") + length_text(length);
        report << "| " << trust.driver << " | " << trust.family << " | "
               << (trust.length_um > 0 ? length_text(trust.length_um) : "none holds") << " | "
               << (trust.first_miss_um > 0 ? length_text(trust.first_miss_um) : "none") << " | "
               << (beyond.empty() ? "-" : beyond) << " |\n";
    }
    report << "\n## Listed stages\n\n";
    if (rows.empty())
        report << "No stage misses under " << bounds.delay_calculator << ".\n";
    else
        report << "Each stage that misses under " << bounds.delay_calculator << " stands in " << plan.pending
               << " with this row, which names every figure and edge that misses and then the worst. The run writes "
               << "the rows to `stage_rows.txt` beside this report, and `headtail copy-rows stage FILE "
               << plan.pending << "` copies them into the list.\n\n```\n"
               << rows << "```\n";
    report << "\n" << summary << tables;
    return report.str();
}

}  // namespace

StageSimulation simulate_stages(const CharacterizeSetup& setup, const Plan& plan, const std::vector<Stage>& stages,
                                SpiceRunner& runner)
{
    StageSimulation simulation;
    simulation.planned = stages;
    if (stages.empty())
        return simulation;
    DeckBatch batch;
    batch.add(wire_stage_jobs(setup, stages, plan.stages.segments), "wire stage deck");
    batch.run(runner);
    for (const Stage& stage : stages) {
        const ItemPoint& found = batch.point(stage.name);
        simulation.ngspice[stage.name] = stage_timing(found.point, setup.header, setup.vdd, stage, found.deck);
    }
    return simulation;
}

StageRun run_stages(const CharacterizeSetup& setup, const Plan& plan, const StageSimulation& simulation,
                    const std::string& liberty, const std::set<std::string>& liberty_cells,
                    const std::string& folder, const std::string& run, const std::string& command,
                    std::ostream& log)
{
    const std::vector<Stage>& planned = simulation.planned;
    const Bounds& bounds = setup.bounds;
    check_signoff_calculator(bounds.delay_calculator, plan.bounds);
    std::vector<PendingRow> pending = read_pending(plan.pending);
    std::set<std::string> pending_keys;
    for (const PendingRow& row : pending)
        pending_keys.insert(row.key);

    // stages whose cells are all in the written Liberty, before any view is written
    StageSelection selection = select_stages(planned, liberty_cells, setup.corner.name, pending_keys);
    for (const std::string& line : selection.dropped)
        log << line << "\n";
    const std::vector<Stage>& stages = selection.kept;
    std::map<std::string, Stage> by_name;
    for (const Stage& stage : stages)
        by_name[stage.name] = stage;

    StageComparisons compared;
    if (!stages.empty()) {
        std::vector<StageTiming> ngspice;
        for (const Stage& stage : stages)
            ngspice.push_back(simulation.ngspice.at(stage.name));
        std::string views = write_stage_views(setup, stages, folder);
        StaStageResults timed = time_stages(stages, liberty, folder, views);
        compared = compare_every_calculator(ngspice, timed, by_name, bounds, log);
    } else {
        log << "stages: none of the plan's stages has its driver and receiver in the written Liberty\n";
    }

    // stage check against the pending list
    std::vector<JudgedItem> items;
    for (const StageVerdict& verdict : compared.verdicts)
        items.push_back(verdict.item(run));
    ListingCheck check =
        check_listing(items, pending, "stage", stage_key_pattern, plan.pending, nullptr, selection.left_out);
    for (const std::string& row : selection.missing_rows) {
        check.failing.push_back(row);
        check.messages.push_back("stages were left out for a cell whose row " + row + " is not in " + plan.pending);
    }
    std::string summary;
    char line[400];
    if (check.passes()) {
        std::snprintf(line, sizeof line, "stage check under %s: %zu stages judged, %d miss and are listed in %s -> ok\n",
                      bounds.delay_calculator.c_str(), items.size(), check.listed_misses, plan.pending.c_str());
        summary = line;
        if (!selection.left_out.empty())
            summary += "  " + std::to_string(selection.left_out.size()) +
                       " stages were left out and stand under their cells' presence rows\n";
    } else {
        summary = "stage check under " + bounds.delay_calculator + " failed on " + std::to_string(check.failing.size()) +
                  (check.failing.size() == 1 ? " stage:" : " stages:");
        for (const std::string& key : check.failing)
            summary += " " + key;
        summary += "\n";
        for (const std::string& message : check.messages)
            summary += "  " + message + "\n";
    }
    log << summary;

    StageRun outcome;
    outcome.holds = check.passes();
    outcome.rows = missing_rows(items);
    outcome.figures = compared.figures;
    outcome.report = stage_report(setup, plan, run, command, selection, compared.verdicts, outcome.rows, summary,
                                  compared.tables);
    return outcome;
}

}  // namespace headtail
