// Each part of a run (the input edge, the arcs, the constraints of each sequential cell, the wire
// stages and the paths) runs in a thread of its own and hands its decks to the runner's one pool, so
// the pool always holds every deck that is ready and takes the longest first. A part waits only for
// what it needs: the arcs and the stages for the input edge, the timing of stages and paths for the
// library they are timed with. Each part prints its log in one piece when it ends.
#include "app/run_plan.hpp"

#include "characterize/cell.hpp"
#include "characterize/combinational.hpp"
#include "characterize/constraints.hpp"
#include "characterize/grid.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"
#include "kit/process.hpp"
#include "liberty/cells.hpp"
#include "liberty/writer.hpp"
#include "path/flow.hpp"
#include "plan/plan.hpp"
#include "report/bounds.hpp"
#include "report/histogram.hpp"
#include "report/provenance.hpp"
#include "spice/runner.hpp"
#include "stage/flow.hpp"
#include "stage/stage.hpp"
#include "wire/family.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <exception>
#include <filesystem>
#include <future>
#include <iostream>
#include <memory>
#include <mutex>
#include <set>
#include <sstream>
#include <sys/resource.h>

namespace headtail {

namespace fs = std::filesystem;

namespace {

// CPU time of the child processes that have ended, ngspice above all
double children_seconds()
{
    rusage usage{};
    ::getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// The share of the workers that the child processes kept busy since the run started
std::string busy_text(const std::string& what, double wall, double cpu, int workers)
{
    char line[300];
    std::snprintf(line, sizeof line, "%s: %.1f s wall, %.1f s CPU in child processes, %.1f%% of %d workers busy\n",
                  what.c_str(), wall, cpu, 100 * cpu / (wall * workers), workers);
    return line;
}

// The digest of the inputs, where every input is committed; otherwise none, and why
std::optional<InputDigest> run_inputs(std::string& why)
{
    try {
        std::vector<std::string> changed = changed_inputs(".");
        if (changed.empty())
            return commit_digest(".");
        why = "these inputs hold uncommitted changes:";
        for (const std::string& input : changed)
            why += " " + input;
    } catch (const Error& error) {
        why = error.what();
    }
    return std::nullopt;
}

// CPU seconds and wall span of each part, and the rest of the process with its children, for the
// budget lines of CI
std::string cpu_text(const std::string& run, double wall)
{
    rusage self{};
    ::getrusage(RUSAGE_SELF, &self);
    double total = children_seconds() + self.ru_utime.tv_sec + self.ru_stime.tv_sec +
                   1e-6 * (self.ru_utime.tv_usec + self.ru_stime.tv_usec);
    std::ostringstream out;
    out << "# CPU by part of run " << run << ": part, CPU seconds, wall seconds from its first to its last work\n";
    char line[200];
    double charged = 0;
    for (const auto& [part, charge] : cpu_by_part()) {
        std::snprintf(line, sizeof line, "cpu %s %.1f %.1f\n", part.c_str(), charge.seconds, charge.last - charge.first);
        out << line;
        charged += charge.seconds;
    }
    std::snprintf(line, sizeof line, "cpu rest %.1f %.1f\ncpu whole %.1f %.1f\n", std::max(0.0, total - charged), wall,
                  total, wall);
    out << line;
    return out.str();
}

// Logs of the parts, each printed in one piece
class Printer {
public:
    void print(const std::string& text)
    {
        std::lock_guard<std::mutex> lock(guard_);
        std::cout << text << std::flush;
    }

private:
    std::mutex guard_;
};

// The library that stages and paths are timed with; no path when none was written
struct TimingLibrary {
    std::string path;
    std::set<std::string> cells;
};

TimingLibrary existing_library(const std::string& path, const std::string& plan_path, Mode mode)
{
    if (!fs::is_regular_file(path))
        fail("no library " + path + " to time with" +
             (mode == Mode::run ? std::string() : "; run headtail run " + plan_path + " first"));
    return {path, liberty_cells(path)};
}

// Wire stage reports of one corner; true when the stage check fails.
bool write_stage_reports(const StageRun& stages, const Plan& plan, const std::string& build, const std::string& run,
                         std::ostream& log)
{
    std::string reports = build + "/report/" + plan.name;
    write_atomically(reports + "/wire_stages.md", stages.report);
    write_atomically(reports + "/wire_stages.csv", stages.figures);
    write_atomically(reports + "/stage_rows.txt", "# stage rows of run " + run + ", for " + plan.pending + "\n" +
                                                      stages.rows);
    log << "wrote " << reports << "/wire_stages.md, wire_stages.csv and stage_rows.txt\n";
    return !stages.holds;
}

// Path reports and histograms of one corner; true when the path check fails.
bool write_path_reports(const PathRun& paths, const CharacterizeSetup& setup, const Plan& plan,
                        const std::string& build, const std::string& run, std::ostream& log)
{
    std::string reports = build + "/report/" + plan.name;
    write_atomically(reports + "/paths.csv", paths.figures);

    // error histograms of the gated figures under the sign-off calculator
    std::vector<Histogram> histograms =
        histograms_of(read_error_samples(reports + "/paths.csv", setup.bounds.delay_calculator),
                      {"arrival", "launch_delay", "driver_stage", "q_slew", "d_slew", "wire_delay", "setup_slack"}, 0.5e-12);
    std::map<std::string, std::string> pictures;
    write_atomically(reports + "/histograms.csv", histogram_csv(histograms));
    write_atomically(reports + "/histograms.gp", gnuplot_script(histograms, "histograms.csv", ".", pictures));
    std::string folder_path = fs::absolute(reports).string();
    int status = run_program({find_program("gnuplot"), "histograms.gp"}, folder_path, folder_path + "/gnuplot.log", {});
    if (status != 0)
        fail("gnuplot failed on " + reports + "/histograms.gp with status " + std::to_string(status) + ", see " + reports +
             "/gnuplot.log");
    write_atomically(reports + "/paths.md", paths.report + "\n## Error histograms under " +
                                                setup.bounds.delay_calculator + "\n\nOpenSTA less ngspice over the paths "
                                                "and launch edges of each family and length, in 0.5 ps bins "
                                                "(`histograms.csv`).\n\n" +
                                                histogram_report(histograms, pictures));
    write_atomically(reports + "/path_rows.txt", "# path rows of run " + run + ", for " + plan.pending + "\n" +
                                                     paths.rows);
    log << "wrote " << reports << "/paths.md, paths.csv, path_rows.txt and the histograms\n";
    return !paths.holds;
}

// Arcs and constraints of the characterised cells, merged: a cell whose constraints failed or
// missed carries that as its own error or miss.
std::vector<CellModel> merged_models(std::vector<CellModel> models,
                                     std::vector<std::pair<std::string, std::future<ConstraintModels>>>& constraints)
{
    for (auto& [name, future] : constraints) {
        auto found = std::make_shared<ConstraintModels>(future.get());
        for (CellModel& model : models) {
            if (model.description.name != name)
                continue;
            for (const std::string& error : found->errors)
                model.error += (model.error.empty() ? "" : "; ") + error;
            for (const std::string& miss : found->misses)
                model.misses.push_back(miss);
            model.constraints = found;
        }
    }
    return models;
}

std::vector<CellModel> sample_of(const std::vector<CellModel>& models, const std::vector<std::string>& sample)
{
    std::vector<CellModel> out;
    for (const CellModel& model : models)
        if (std::find(sample.begin(), sample.end(), model.description.name) != sample.end())
            out.push_back(model);
    return out;
}

}  // namespace

std::string run_name(const std::string& plan)
{
    ProgramOutput head = program_output({"git", "rev-parse", "--short=10", "HEAD"}, ".");
    std::string commit = head.status == 0 ? head.out : "";
    if (commit.empty())
        commit = "uncommitted";
    else if (!program_output({"git", "status", "--porcelain", "--untracked-files=no"}, ".").out.empty())
        commit += "+changes";
    std::time_t now = std::time(nullptr);
    char date[16];
    std::strftime(date, sizeof date, "%Y%m%d", std::gmtime(&now));
    return plan + "-" + commit + "-" + date;
}

CharacterizeSetup corner_setup(const Plan& plan, const Kit& kit, const Bounds& bounds, const Corner& corner,
                               const std::vector<double>& slews, const std::vector<double>& loads)
{
    CharacterizeSetup setup;
    setup.kit = kit;
    setup.header = read_liberty_header(kit.stdcell_liberty(corner.name));
    setup.corner = corner;
    setup.vdd = setup.header.conditions.voltage;
    setup.temperature = setup.header.conditions.temperature;
    setup.grid = plan.grid;
    setup.bounds = bounds;
    setup.slew_index = slews;
    setup.load_index = loads;
    setup.decks = "decks";
    return setup;
}

int run_plan(const std::string& plan_path, int jobs, const std::string& build, Mode mode)
{
    bool characterise = mode == Mode::run;
    auto started = std::chrono::steady_clock::now();
    auto seconds_since_start = [&] {
        return std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    };
    Plan plan = read_plan(plan_path);
    Kit kit = open_kit(plan.kit);
    Bounds bounds = read_bounds(plan.bounds);
    auto families = read_families(plan.families, kit.tech_lef());
    std::string run = run_name(plan.name);
    std::string command = std::string(mode == Mode::run ? "headtail run " : mode == Mode::stages ? "headtail stages "
                                                                                                 : "headtail paths ") +
                          plan_path;
    std::cout << "run " << run << " with " << jobs << " workers\n";

    // load index reaches past the longest wire of the most capacitive family and its capture pin
    double largest_load = 0;
    for (const WireFamily& family : families) {
        double load = family.c_per_um * plan.grid.longest_wire_um + plan.grid.capture_pin_max;
        std::printf("family %s: r %.4f ohm/um, c %.5f fF/um, %g um plus capture pin %.1f fF -> %.2f fF\n",
                    family.name.c_str(), family.r_per_um, family.c_per_um * 1e15, plan.grid.longest_wire_um,
                    plan.grid.capture_pin_max * 1e15, load * 1e15);
        largest_load = std::max(largest_load, load);
    }
    auto slews = geometric_index(plan.grid.slew_first, plan.grid.ratio, plan.grid.driver_input_slew_max);
    auto loads = geometric_index(plan.grid.load_first, plan.grid.ratio, largest_load);
    std::printf("first grid: %zu slews %.1f to %.1f ps, %zu loads %.2f to %.1f fF\n", slews.size(), slews.front() * 1e12,
                slews.back() * 1e12, loads.size(), loads.front() * 1e15, loads.back() * 1e15);

    std::vector<CellDescription> cells;
    for (const std::string& name : plan.cells)
        cells.push_back(read_cell("cells/" + name + ".toml"));
    std::vector<CellDescription> characterised;
    for (const std::string& name : plan.characterised())
        characterised.push_back(read_cell("cells/" + name + ".toml"));
    if (characterise) {
        std::cout << "characterising " << (plan.library.sample_only ? "the sample:" : "every cell:");
        for (const CellDescription& cell : characterised)
            std::cout << " " << cell.name;
        std::cout << "\n";
    }

    SpiceRunner runner(kit, build, jobs);
    runner.report_progress(std::cout);
    std::cout << "ngspice: " << runner.ngspice_version() << "\n";
    Printer printer;
    bool failed = false;
    std::ostringstream misses;
    for (const Corner& corner : plan.corners) {
        CharacterizeSetup setup = corner_setup(plan, kit, bounds, corner, slews, loads);

        bool stages_wanted = !plan.stages.empty() && mode != Mode::paths;
        bool paths_wanted = !plan.paths.empty() && mode != Mode::stages;

        // the library that stages and paths are timed with: written by this run, or there already
        std::promise<TimingLibrary> timing_promise;
        std::shared_future<TimingLibrary> timing = timing_promise.get_future().share();
        std::string timing_path = timing_library_path(plan, build, corner.name);
        bool written_here = characterise && !plan.library.sample_only;
        if (!written_here)
            timing_promise.set_value(existing_library(timing_path, plan_path, mode));

        // the input edge, for the arcs and the wire stages
        std::shared_future<EdgeShape> edge;
        if (characterise || stages_wanted)
            edge = std::async(std::launch::async, [&] {
                       CpuPart part(characterise ? "characterisation" : "stages");
                       std::ostringstream log;
                       EdgeShape shape = measure_input_edge(setup, plan.input_edge, runner, log);
                       printer.print(log.str());
                       return shape;
                   }).share();

        auto stage_part = std::async(std::launch::async, [&]() -> bool {
            if (!stages_wanted)
                return false;
            CpuPart part("stages");
            CharacterizeSetup shaped = setup;
            shaped.input_edge = edge.get();
            StageSimulation simulation = simulate_stages(shaped, plan, plan_stages(plan.stages, families), runner);
            TimingLibrary library = timing.get();
            std::ostringstream log;
            if (library.path.empty()) {
                printer.print("stages of " + corner.name + " not timed, because no library was written\n");
                return false;
            }
            std::string folder = build + "/stages/" + plan.name + "/" + corner.name;
            StageRun stages = run_stages(shaped, plan, simulation, library.path, library.cells, folder, run, command, log);
            printer.print(log.str());
            std::ostringstream written;
            bool missed = write_stage_reports(stages, plan, build, run, written);
            printer.print(written.str());
            return missed;
        });
        auto path_part = std::async(std::launch::async, [&]() -> bool {
            if (!paths_wanted)
                return false;
            CpuPart part("paths");
            PathSimulation simulation = simulate_paths(setup, plan, families, cells, runner);
            TimingLibrary library = timing.get();
            std::ostringstream log;
            if (library.path.empty()) {
                printer.print("paths of " + corner.name + " not timed, because no library was written\n");
                return false;
            }
            std::string folder = build + "/paths/" + plan.name + "/" + corner.name;
            PathRun paths = run_paths(setup, plan, simulation, library.path, library.cells, folder, run, command, log);
            printer.print(log.str());
            std::ostringstream written;
            bool missed = write_path_reports(paths, setup, plan, build, run, written);
            printer.print(written.str());
            return missed;
        });

        // characterisation; whatever happens, the timing parts get their library or none
        std::exception_ptr thrown;
        if (characterise) {
            try {
                CpuPart part("characterisation");
                auto arcs = std::async(std::launch::async, [&] {
                    CpuPart part("characterisation");
                    CharacterizeSetup shaped = setup;
                    shaped.input_edge = edge.get();
                    std::ostringstream log;
                    auto models = characterize_cells(shaped, characterised, runner, log);
                    printer.print(log.str());
                    return models;
                });
                std::vector<std::pair<std::string, std::future<ConstraintModels>>> constraints;
                for (const CellDescription& cell : characterised) {
                    if (!cell.sequential())
                        continue;
                    constraints.emplace_back(cell.name, std::async(std::launch::async, [&setup, &runner, &printer, &cell] {
                                                 CpuPart part("characterisation");
                                                 std::ostringstream log;
                                                 auto models = characterize_constraints(setup, cell, runner, log);
                                                 printer.print(log.str());
                                                 return models;
                                             }));
                }
                std::vector<CellModel> models = merged_models(arcs.get(), constraints);

                bool any_error = false;
                for (const CellModel& model : models) {
                    if (!model.error.empty()) {
                        any_error = true;
                        printer.print("cell " + model.description.name + " at " + corner.name + " failed: " +
                                      model.error + "\n");
                    }
                    bool sampled = std::find(plan.library.sample.begin(), plan.library.sample.end(),
                                             model.description.name) != plan.library.sample.end();
                    for (const std::string& miss : model.misses) {
                        std::string cell = model.description.name + "/" + corner.name + "/present  " + miss + "\n";
                        if (!plan.library.sample_only)
                            misses << "library:liberty:" << cell;
                        if (sampled)
                            misses << "headtail:liberty:" << cell;
                        printer.print("cell " + model.description.name + " left out of the library: " + miss + "\n");
                    }
                    failed = failed || !model.misses.empty();
                }
                failed = failed || any_error;
                if (any_error) {
                    printer.print("libraries for " + corner.name + " not written, because a simulation failed\n");
                    if (written_here)
                        timing_promise.set_value({});
                } else {
                    std::string why;
                    LibraryInfo info{"headtail_" + corner.name, command, run, {}, run_inputs(why)};
                    if (!info.inputs)
                        printer.print("the libraries carry no input digest, so same-run will refuse them: " + why + "\n");
                    if (!edge.get().ramp())
                        info.driver_waveform = stretched_shape(edge.get(), slews, setup.header);
                    std::string sample_path = sample_library_path(build, corner.name);
                    write_atomically(sample_path, liberty_text(info, setup.header, sample_of(models, plan.library.sample)));
                    printer.print("wrote " + sample_path + "\n");
                    if (written_here) {
                        std::string whole_path = whole_library_path(build, corner.name);
                        write_atomically(whole_path, liberty_text(info, setup.header, models));
                        printer.print("wrote " + whole_path + "\n");
                        timing_promise.set_value(existing_library(whole_path, plan_path, mode));
                    }
                    printer.print(busy_text("characterisation at " + corner.name, seconds_since_start(),
                                            children_seconds(), runner.workers()));
                }
            } catch (...) {
                thrown = std::current_exception();
                if (written_here)
                    timing_promise.set_value({});
            }
        }

        // the timing parts end before anything thrown goes further
        for (auto* part : {&stage_part, &path_part}) {
            try {
                failed = part->get() || failed;
            } catch (...) {
                if (!thrown)
                    thrown = std::current_exception();
            }
        }
        if (thrown)
            std::rethrow_exception(thrown);
    }
    if (characterise)
        write_atomically(build + "/report/" + plan.name + "/misses.txt", misses.str());

    RunCounts counts = runner.counts();
    std::printf("transients: %ld started, %ld from the cache, %ld not started (decks: %ld started, %ld cached, "
                "%ld not started, %ld failed)\n",
                counts.transients_started, counts.transients_cached, counts.transients_not_started,
                counts.decks_started, counts.decks_cached, counts.decks_not_started, counts.decks_failed);
    std::cout << busy_text("whole run", seconds_since_start(), children_seconds(), runner.workers());
    std::string cpu = cpu_text(run, seconds_since_start());
    std::cout << cpu;
    write_atomically(build + "/report/" + plan.name + "/cpu.txt", cpu);
    std::printf("wall time %.1f s\n", seconds_since_start());
    return failed ? 1 : 0;
}

}  // namespace headtail
