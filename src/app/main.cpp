// The headtail command.
#include "characterize/cell.hpp"
#include "characterize/combinational.hpp"
#include "characterize/constraints.hpp"
#include "characterize/grid.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"
#include "liberty/cells.hpp"
#include "liberty/mapping.hpp"
#include "liberty/writer.hpp"
#include "path/flow.hpp"
#include "path/path.hpp"
#include "plan/plan.hpp"
#include "report/bounds.hpp"
#include "report/histogram.hpp"
#include "report/listing.hpp"
#include "report/pending.hpp"
#include "report/same_run.hpp"
#include "spice/runner.hpp"
#include "stage/flow.hpp"
#include "stage/stage.hpp"
#include "wire/family.hpp"

#include <boost/program_options.hpp>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <iostream>
#include <sstream>

namespace po = boost::program_options;
namespace fs = std::filesystem;
using namespace headtail;

namespace {

std::string command_output(const std::string& command)
{
    std::string out;
    FILE* pipe = ::popen(command.c_str(), "r");
    if (pipe == nullptr)
        return out;
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe))
        out += buffer;
    ::pclose(pipe);
    while (!out.empty() && (out.back() == '\n' || out.back() == '\r'))
        out.pop_back();
    return out;
}

std::string run_name(const std::string& plan)
{
    std::string commit = command_output("git rev-parse --short=10 HEAD 2>/dev/null");
    if (commit.empty())
        commit = "uncommitted";
    else if (!command_output("git status --porcelain --untracked-files=no 2>/dev/null").empty())
        commit += "+changes";
    std::time_t now = std::time(nullptr);
    char date[16];
    std::strftime(date, sizeof date, "%Y%m%d", std::gmtime(&now));
    return plan + "-" + commit + "-" + date;
}

// Wire stages of one corner; true when the stage check fails.
bool run_plan_stages(const CharacterizeSetup& setup, const Plan& plan, const std::vector<WireFamily>& families,
                     const std::string& liberty, const std::string& build, const std::string& run,
                     const std::string& command, SpiceRunner& runner)
{
    if (plan.stages.empty())
        return false;
    std::string folder = build + "/stages/" + plan.name + "/" + setup.corner.name;
    StageRun stages = run_stages(setup, plan, plan_stages(plan.stages, families), liberty, liberty_cells(liberty),
                                 folder, run, command, runner, std::cout);
    std::string reports = build + "/report/" + plan.name;
    write_atomically(reports + "/wire_stages.md", stages.report);
    write_atomically(reports + "/wire_stages.csv", stages.figures);
    write_atomically(reports + "/stage_rows.txt", "# stage rows of run " + run + ", for " + plan.pending + "\n" +
                                                      stages.rows);
    std::cout << "wrote " << reports << "/wire_stages.md, wire_stages.csv and stage_rows.txt\n";
    return !stages.holds;
}

// Paths of one corner; true when the path check fails.
bool run_plan_paths(const CharacterizeSetup& setup, const Plan& plan, const std::vector<WireFamily>& families,
                    const std::vector<CellDescription>& cells, const std::string& liberty, const std::string& build,
                    const std::string& run, const std::string& command, SpiceRunner& runner)
{
    if (plan.paths.empty())
        return false;
    std::string folder = build + "/paths/" + plan.name + "/" + setup.corner.name;
    PathRun paths = run_paths(setup, plan, families, cells, liberty, liberty_cells(liberty), folder, run, command,
                              runner, std::cout);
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
    std::cout << "wrote " << reports << "/paths.md, paths.csv, path_rows.txt and the histograms\n";
    return !paths.holds;
}

int copy_rows(const std::string& kind, const std::string& rows, const std::string& pending)
{
    if (kind != "stage" && kind != "path")
        fail("copy-rows copies stage and path rows only, not " + kind);
    std::string text = replace_rows(read_text(pending), pending, read_text(rows), rows, kind);
    write_atomically(pending, text);
    std::cout << "copied the " << kind << ": rows of " << rows << " into " << pending << "\n";
    return 0;
}

// What a command runs: run does everything, stages and paths time with the Liberty a run wrote.
enum class Mode { run, stages, paths };

int run_plan(const std::string& plan_path, int jobs, const std::string& build, Mode mode)
{
    bool characterise = mode == Mode::run;
    auto started = std::chrono::steady_clock::now();
    Plan plan = read_plan(plan_path);
    Kit kit = open_kit(plan.kit);
    Bounds bounds = read_bounds(plan.bounds);
    auto families = read_families(plan.families, kit.tech_lef());
    std::string run = run_name(plan.name);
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

    SpiceRunner runner(kit, build, jobs);
    runner.report_progress(std::cout);
    std::cout << "ngspice: " << runner.ngspice_version() << "\n";
    bool failed = false;
    std::ostringstream misses;
    for (const Corner& corner : plan.corners) {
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
        setup.input_edge = measure_input_edge(setup, plan.input_edge, runner, std::cout);

        std::string path = build + "/lib/" + corner.name + "/headtail_" + corner.name + ".lib";
        if (!characterise) {
            if (!fs::is_regular_file(path))
                fail("no library " + path + " to time with; run headtail run " + plan_path + " first");
            if (mode == Mode::stages)
                failed = run_plan_stages(setup, plan, families, path, build, run, "headtail stages " + plan_path,
                                         runner) || failed;
            else
                failed = run_plan_paths(setup, plan, families, cells, path, build, run, "headtail paths " + plan_path,
                                        runner) || failed;
            continue;
        }

        auto models = characterize_cells(setup, cells, runner, std::cout);
        for (CellModel& model : models) {
            if (!model.description.sequential() || !model.error.empty())
                continue;
            auto constraints = std::make_shared<ConstraintModels>(
                characterize_constraints(setup, model.description, runner, std::cout));
            for (const std::string& error : constraints->errors)
                model.error += (model.error.empty() ? "" : "; ") + error;
            for (const std::string& miss : constraints->misses)
                model.misses.push_back(miss);
            model.constraints = constraints;
        }
        for (const CellModel& model : models) {
            if (!model.error.empty()) {
                failed = true;
                std::cout << "cell " << model.description.name << " at " << corner.name << " failed: " << model.error << "\n";
            }
            for (const std::string& miss : model.misses) {
                failed = true;
                misses << "headtail:liberty:" << model.description.name << "/" << corner.name << "/present  " << miss << "\n";
                std::cout << "cell " << model.description.name << " left out of the library: " << miss << "\n";
            }
        }
        bool any_error = false;
        for (const CellModel& model : models)
            any_error = any_error || !model.error.empty();
        if (any_error) {
            std::cout << "library for " << corner.name << " not written, because a simulation failed\n";
            continue;
        }
        LibraryInfo info{"headtail_" + corner.name, "headtail run " + plan_path, run, {}};
        if (!setup.input_edge.ramp())
            info.driver_waveform = stretched_shape(setup.input_edge, slews, setup.header);
        write_atomically(path, liberty_text(info, setup.header, models));
        std::cout << "wrote " << path << "\n";
        failed = run_plan_stages(setup, plan, families, path, build, run, "headtail run " + plan_path, runner) || failed;
        failed = run_plan_paths(setup, plan, families, cells, path, build, run, "headtail run " + plan_path, runner) ||
                 failed;
    }
    if (characterise)
        write_atomically(build + "/report/" + plan.name + "/misses.txt", misses.str());

    const RunCounts& counts = runner.counts();
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::printf("transients: %ld started, %ld from the cache, %ld not started (decks: %ld started, %ld cached, "
                "%ld not started, %ld failed)\n",
                counts.transients_started, counts.transients_cached, counts.transients_not_started,
                counts.decks_started, counts.decks_cached, counts.decks_not_started, counts.decks_failed);
    std::printf("wall time %.1f s\n", seconds);
    return failed ? 1 : 0;
}

// The committed Liberty files and reports, and the path rows of paths outside the plan, name one run
// of a committed tree.
int check_runs(const std::string& plan_path)
{
    Plan plan = read_plan(plan_path);
    Kit kit = open_kit(plan.kit);
    auto families = read_families(plan.families, kit.tech_lef());
    std::vector<CellDescription> cells;
    for (const std::string& name : plan.cells)
        cells.push_back(read_cell("cells/" + name + ".toml"));
    std::set<std::string> scope;
    if (!plan.paths.empty())
        for (const Path& path : plan_paths(plan.paths, families, cells))
            scope.insert(path.key());

    std::vector<std::pair<std::string, std::string>> files;
    for (const auto& [folder, extension] : {std::pair<std::string, std::string>{"liberty", ".lib"}, {"reports", ".md"}})
        for (const std::string& file : files_under(folder, extension))
            files.push_back({file, read_text(file)});
    std::vector<PendingRow> rows;
    for (const PendingRow& row : read_pending(plan.pending))
        if (row.key.compare(0, 5, "path:") == 0 && !scope.count(row.key))
            rows.push_back(row);

    SameRunCheck check = check_same_run(files, rows, plan.pending);
    if (!check.passes()) {
        std::cout << "same-run check failed:\n";
        for (const std::string& failure : check.failures)
            std::cout << "  " << failure << "\n";
        return 1;
    }
    std::cout << "same-run check: " << files.size() << " committed files and " << rows.size()
              << " path rows outside " << plan_path << " name run " << check.run << " -> ok\n";
    return 0;
}

int check_pending_file(const std::string& path)
{
    auto rows = read_pending(path);
    std::cout << "pending (" << rows.size() << " rows, " << path << "):\n";
    for (const PendingRow& row : rows)
        std::cout << "  " << row.key << "  " << row.reason << "\n";
    check_pending(rows, path);
    std::cout << "no accuracy row is pending\n";
    return 0;
}

int map_check(int argc, char** argv)
{
    po::options_description options("map-check options");
    options.add_options()
        ("top", po::value<std::string>()->required(), "top module of the design")
        ("build", po::value<std::string>()->default_value("build"), "build folder")
        ("liberty", po::value<std::string>()->required(), "Liberty to map to")
        ("design", po::value<std::string>()->required(), "Verilog design");
    po::positional_options_description positional;
    positional.add("liberty", 1).add("design", 1);
    po::variables_map values;
    po::store(po::command_line_parser(argc, argv).options(options).positional(positional).run(), values);
    po::notify(values);

    MappingRun run;
    run.liberty = values["liberty"].as<std::string>();
    run.design = values["design"].as<std::string>();
    run.top = values["top"].as<std::string>();
    run.work = values["build"].as<std::string>() + "/map/" + fs::path(run.liberty).stem().string() + "-" + run.top;
    std::cout << run_mapping(run).summary << "\n";
    return 0;
}

std::string usage()
{
    std::ostringstream out;
    out << "usage: headtail COMMAND ARGUMENTS [OPTIONS]\n"
           "\n"
           "commands:\n"
           "  run PLAN                          characterise the plan's cells, write a Liberty for each corner\n"
           "                                    and time the plan's wire stages and paths with it\n"
           "  stages PLAN                       time the wire stages with the Liberty a run already wrote\n"
           "  paths PLAN                        time the paths with the Liberty a run already wrote\n"
           "  check-pending FILE                list the pending rows of FILE, fail if an accuracy row is pending\n"
           "  same-run PLAN                     check that the Liberty files under liberty/, the reports under\n"
           "                                    reports/ and the path rows of paths outside PLAN all name one\n"
           "                                    run of a committed tree\n"
           "  copy-rows KIND ROWS PENDING       replace the KIND: rows of the pending list PENDING by those of the\n"
           "                                    file ROWS that a run wrote (KIND is stage or path)\n"
           "  map-check LIBERTY DESIGN --top NAME\n"
           "                                    map the Verilog DESIGN, top module NAME, to LIBERTY with Yosys\n"
           "  help                              print this text\n"
           "\n"
           "options:\n"
           "  --build FOLDER                    build folder (default build); run, stages, paths and map-check\n"
           "  -j, --jobs N                      ngspice workers (default "
        << default_workers()
        << " on this machine: the cores, at most one\n"
           "                                    for each 2 GB of memory); run, stages and paths\n"
           "  -h, --help                        print this text\n";
    return out.str();
}

bool asks_for_help(int argc, char** argv)
{
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument == "--help" || argument == "-h" || (i == 1 && argument == "help"))
            return true;
    }
    return false;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (asks_for_help(argc, argv)) {
            std::cout << usage();
            return 0;
        }
        if (argc < 2) {
            std::cerr << usage();
            return 2;
        }
        std::string command = argv[1];
        if (command == "map-check")
            return map_check(argc - 1, argv + 1);
        if (command == "copy-rows") {
            if (argc != 5)
                fail("usage: headtail copy-rows KIND ROWS PENDING");
            return copy_rows(argv[2], argv[3], argv[4]);
        }
        po::options_description options("options");
        options.add_options()
            ("jobs,j", po::value<int>()->default_value(default_workers()), "ngspice workers")
            ("build", po::value<std::string>()->default_value("build"), "build folder")
            ("input", po::value<std::string>(), "plan or file");
        po::positional_options_description positional;
        positional.add("input", 1);
        po::variables_map values;
        po::store(po::command_line_parser(argc - 1, argv + 1).options(options).positional(positional).run(), values);
        po::notify(values);
        if (!values.count("input"))
            fail("headtail " + command + " needs a file");
        std::string input = values["input"].as<std::string>();
        if (command == "run")
            return run_plan(input, values["jobs"].as<int>(), values["build"].as<std::string>(), Mode::run);
        if (command == "stages")
            return run_plan(input, values["jobs"].as<int>(), values["build"].as<std::string>(), Mode::stages);
        if (command == "paths")
            return run_plan(input, values["jobs"].as<int>(), values["build"].as<std::string>(), Mode::paths);
        if (command == "check-pending")
            return check_pending_file(input);
        if (command == "same-run")
            return check_runs(input);
        fail("unknown command " + command);
    } catch (const std::exception& error) {
        std::cerr << "headtail: " << error.what() << "\n";
        return 2;
    }
}
