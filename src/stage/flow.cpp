#include "stage/flow.hpp"

#include "kit/error.hpp"
#include "report/listing.hpp"
#include "report/pending.hpp"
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

const std::vector<std::string> calculators{"dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima", "ccs_ceff"};

const char* const stage_key_pattern = "stage:[A-Za-z0-9_]+/[A-Za-z0-9_]+/[0-9]+(\\.[0-9]+)?um";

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

}  // namespace

StageRun run_stages(const CharacterizeSetup& setup, const Plan& plan, const std::vector<WireFamily>& families,
                    const std::string& liberty, const std::string& folder, const std::string& run,
                    const std::string& command, SpiceRunner& runner, std::ostream& log)
{
    std::vector<Stage> stages = plan_stages(plan.stages, families);
    std::map<std::string, Stage> by_name;
    std::vector<std::string> names;
    for (const Stage& stage : stages) {
        by_name[stage.name] = stage;
        names.push_back(stage.name);
    }
    std::vector<PendingRow> pending = read_pending(plan.pending);

    // ngspice
    WireStageJobs work = wire_stage_jobs(setup, stages, plan.stages.segments);
    auto results = runner.run(work.jobs);
    std::map<std::string, StageTiming> measured;
    for (size_t n = 0; n < results.size(); ++n) {
        if (!results[n].ok)
            fail("wire stage deck " + work.jobs[n].name + " failed: " + results[n].error);
        for (const TaggedPoint& point : results[n].points) {
            const Stage& stage = by_name.at(work.stages[n].at(point.index));
            measured[stage.name] = stage_timing(point, setup.header, setup.vdd, stage, work.jobs[n].name);
        }
    }
    std::vector<StageTiming> ngspice;
    for (const std::string& name : names) {
        if (!measured.count(name))
            fail("wire stage " + name + " has no ngspice figures");
        ngspice.push_back(measured.at(name));
    }

    // views and OpenSTA
    fs::create_directories(folder);
    std::string base = (fs::absolute(folder) / "stages").string();
    write_atomically(base + ".v", stage_verilog("stages", stages));
    write_atomically(base + ".sdc", stage_sdc(stages, setup.header.time_scale()));
    std::vector<WireNet> nets;
    for (const Stage& stage : stages)
        nets.push_back(stage_net(stage));
    write_atomically(base + ".spef", spef_text("stages", nets));
    std::string json = base + ".json";
    fs::remove(json);
    std::string list;
    for (const std::string& name : names)
        list += (list.empty() ? "" : " ") + name;
    std::string log_path = base + ".sta.log";
    int status = run_program({find_program("sta"), "-no_init", "-no_splash", "-exit",
                              (fs::current_path() / "sta" / "time_stages.tcl").string()},
                             fs::absolute(folder).string(), log_path,
                             {{"STAGE_LIB", fs::absolute(liberty).string()},
                              {"STAGE_VERILOG", base + ".v"},
                              {"STAGE_TOP", "stages"},
                              {"STAGE_SDC", base + ".sdc"},
                              {"STAGE_SPEF", base + ".spef"},
                              {"STAGE_NAMES", list},
                              {"STAGE_JSON", json}});
    if (status != 0)
        fail("sta timing of the wire stages failed with status " + std::to_string(status) + ", see " + log_path);
    StaStageResults timed = read_stage_json(json, calculators, names);

    // comparison under every calculator
    const Bounds& bounds = setup.bounds;
    if (std::find(calculators.begin(), calculators.end(), bounds.delay_calculator) == calculators.end())
        fail("the sign-off calculator " + bounds.delay_calculator + " of " + plan.bounds + " is not one that "
             "sta/time_stages.tcl times");
    std::ostringstream tables, figures;
    figures << "calculator,stage,driver,family,length_um,input_slew_ps,edge,figure,gated,sta_ps,ngspice_ps,error_ps,"
               "allowed_ps,holds\n";
    std::vector<StageVerdict> verdicts;
    char line[400];
    for (const std::string& calculator : calculators) {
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
            verdicts = stage_verdicts(comparison, by_name);
    }

    // stage check against the pending list
    std::vector<JudgedItem> items;
    for (const StageVerdict& verdict : verdicts)
        items.push_back({verdict.key(), verdict.holds, verdict.holds ? "" : verdict.reason(run)});
    ListingCheck check = check_listing(items, pending, "stage", stage_key_pattern, plan.pending);
    std::string summary;
    if (check.passes()) {
        std::snprintf(line, sizeof line, "stage check under %s: %zu stages judged, %d miss and are listed in %s -> ok\n",
                      bounds.delay_calculator.c_str(), items.size(), check.listed_misses, plan.pending.c_str());
        summary = line;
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

    // report
    StageRun outcome;
    outcome.holds = check.passes();
    outcome.rows = missing_rows(items);
    outcome.figures = figures.str();
    std::ostringstream report;
    report << "# Wire stages\n\n"
           << "Generated by `" << command << "` from run " << run << ", corner " << setup.corner.name
           << ". Each stage is a driver, a ladder of " << plan.stages.segments
           << " pi segments and the A pin of sg13g2_buf_4, with a straight ramp at the driver's input, "
           << "simulated in ngspice and timed by OpenSTA from the run's Liberty, Verilog, SDC and SPEF.\n\n"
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
           << "that family and length, with its share of the bound for the gated figures.\n\n"
           << "## Trust lengths under " << bounds.delay_calculator << "\n\n"
           << "The trust length is the longest length on the grid up to which every stage holds on both edges and "
           << "every input ramp.\n\n"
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
    if (outcome.rows.empty())
        report << "No stage misses under " << bounds.delay_calculator << ".\n";
    else
        report << "Each stage that misses under " << bounds.delay_calculator << " stands in " << plan.pending
               << " with this row, which the run writes to `stage_rows.txt` beside this report and "
               << "`headtail copy-rows stage FILE " << plan.pending << "` copies into the list.\n\n```\n"
               << outcome.rows << "```\n";
    report << "\n" << summary << tables.str();
    outcome.report = report.str();
    return outcome;
}

}  // namespace headtail
