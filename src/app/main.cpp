// The headtail command.
#include "app/run_plan.hpp"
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
#include "report/provenance.hpp"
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

int copy_rows(const std::string& kind, const std::string& rows, const std::string& pending)
{
    if (kind != "stage" && kind != "path")
        fail("copy-rows copies stage and path rows only, not " + kind);
    std::string text = replace_rows(read_text(pending), pending, read_text(rows), rows, kind);
    write_atomically(pending, text);
    std::cout << "copied the " << kind << ": rows of " << rows << " into " << pending << "\n";
    return 0;
}

// The committed Liberty files and reports, and the path rows of paths outside the plan, name one run
// of a committed tree, whose libraries carry the input digest of the commit under test.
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
    std::vector<std::pair<std::string, std::string>> libraries;
    for (const auto& file : files)
        if (fs::path(file.first).extension() == ".lib")
            libraries.push_back(file);
    for (const std::string& failure : check_provenance(libraries, "."))
        check.failures.push_back(failure);
    if (!check.passes()) {
        std::cout << "same-run check failed:\n";
        for (const std::string& failure : check.failures)
            std::cout << "  " << failure << "\n";
        return 1;
    }
    std::cout << "same-run check: " << files.size() << " committed files and " << rows.size()
              << " path rows outside " << plan_path << " name run " << check.run << ", and the " << libraries.size()
              << " libraries carry the input digest of the commit under test -> ok\n";
    return 0;
}

// Step limits of the bisection decks of one cell against the fine step
int step_limits(int argc, char** argv)
{
    po::options_description options("step-limits options");
    options.add_options()
        ("plan", po::value<std::string>()->required(), "plan")
        ("cell", po::value<std::string>()->required(), "sequential cell of the plan")
        ("limits", po::value<std::vector<double>>()->multitoken()->required(), "step limits in ps")
        ("jobs,j", po::value<int>()->default_value(default_workers()), "ngspice workers")
        ("build", po::value<std::string>()->default_value("build"), "build folder");
    po::positional_options_description positional;
    positional.add("plan", 1);
    po::variables_map values;
    po::store(po::command_line_parser(argc, argv).options(options).positional(positional).run(), values);
    po::notify(values);

    std::string plan_path = values["plan"].as<std::string>();
    Plan plan = read_plan(plan_path);
    std::string name = values["cell"].as<std::string>();
    if (std::find(plan.cells.begin(), plan.cells.end(), name) == plan.cells.end())
        fail(name + " is not a cell of " + plan_path);
    CellDescription cell = read_cell("cells/" + name + ".toml");
    if (!cell.sequential())
        fail(name + " has no constraints");
    std::vector<double> limits;
    for (double limit : values["limits"].as<std::vector<double>>()) {
        if (!(limit * 1e-12 > plan.grid.fine_step))
            fail("a step limit must lie above the fine step of " + picoseconds(plan.grid.fine_step));
        limits.push_back(limit * 1e-12);
    }
    std::string run = run_name(plan.name + "-step-limits");
    std::cout << "run " << run << "\n";

    Kit kit = open_kit(plan.kit);
    // the constraint decks load their outputs with the first load of the index alone
    CharacterizeSetup setup =
        corner_setup(plan, kit, read_bounds(plan.bounds), plan.corners.at(0),
                     geometric_index(plan.grid.slew_first, plan.grid.ratio, plan.grid.driver_input_slew_max),
                     {plan.grid.load_first});
    SpiceRunner runner(kit, values["build"].as<std::string>(), values["jobs"].as<int>());
    auto moves = measure_step_limits(setup, cell, limits, runner);
    std::printf("%s at %s, each point bisected to 1/16384 of its window (%.3f ps, %.3f ps for a removal), moves "
                "against the %.1f ps step:\n", name.c_str(), setup.corner.name.c_str(), bracket_width() / 16384 * 1e12,
                bracket_width(SweepKind::removal) / 16384 * 1e12, plan.grid.fine_step * 1e12);
    for (const StepLimitMove& move : moves)
        std::printf("  %-34s at %5.1f ps: %8.3f ps at 1 ps, %+7.3f ps at %.1f ps%s\n", move.sweep.c_str(),
                    move.slew * 1e12, move.fine * 1e12, move.move() * 1e12, move.limit * 1e12,
                    std::fabs(move.move()) <= plan.grid.step_agreement ? "" : "  MOVES");
    double kept = largest_holding_limit(moves, plan.grid.step_agreement);
    if (kept > 0)
        std::printf("largest step limit that moves no constraint by more than %.2f ps: %.1f ps\n",
                    plan.grid.step_agreement * 1e12, kept * 1e12);
    else
        std::printf("every step limit moves a constraint by more than %.2f ps\n", plan.grid.step_agreement * 1e12);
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
           "                                    run of a committed tree, and that the libraries carry the digest\n"
           "                                    of the inputs of the commit under test\n"
           "  copy-rows KIND ROWS PENDING       replace the KIND: rows of the pending list PENDING by those of the\n"
           "                                    file ROWS that a run wrote (KIND is stage or path)\n"
           "  step-limits PLAN --cell CELL --limits PS...\n"
           "                                    the constraints of CELL at its fastest and slowest slews under\n"
           "                                    each step limit of the bisection decks, against the fine step\n"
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
        if (command == "step-limits")
            return step_limits(argc - 1, argv + 1);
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
