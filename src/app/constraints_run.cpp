// Constraint tables of one cell at every corner of a plan, run apart from the headtail command.
#include "characterize/cell.hpp"
#include "characterize/combinational.hpp"
#include "characterize/constraints.hpp"
#include "characterize/grid.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"
#include "path/plan.hpp"
#include "report/bounds.hpp"
#include "spice/runner.hpp"
#include "wire/family.hpp"

#include <boost/program_options.hpp>
#include <chrono>
#include <cstdio>
#include <ctime>
#include <iostream>

namespace po = boost::program_options;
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

// named as the headtail run names its runs, after the plan, the commit and the date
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
    return "constraints-" + plan + "-" + commit + "-" + date;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        po::options_description options("options");
        options.add_options()
            ("jobs,j", po::value<int>()->default_value(default_workers()), "ngspice workers")
            ("build", po::value<std::string>()->default_value("build"), "build folder")
            ("plan", po::value<std::string>(), "plan")
            ("cell", po::value<std::string>(), "cell");
        po::positional_options_description positional;
        positional.add("plan", 1).add("cell", 1);
        po::variables_map values;
        po::store(po::command_line_parser(argc, argv).options(options).positional(positional).run(), values);
        po::notify(values);
        if (!values.count("plan") || !values.count("cell"))
            fail("usage: headtail_constraints PLAN CELL [--jobs N] [--build FOLDER]");

        auto started = std::chrono::steady_clock::now();
        Plan plan = read_plan(values["plan"].as<std::string>());
        Kit kit = open_kit(plan.kit);
        CellDescription cell = read_cell("cells/" + values["cell"].as<std::string>() + ".toml");

        // the same first indexes as the headtail run
        double largest_load = 0;
        for (const WireFamily& family : read_families(plan.families, kit.tech_lef()))
            largest_load = std::max(largest_load, family.c_per_um * plan.grid.longest_wire_um + plan.grid.capture_pin_max);
        SpiceRunner runner(kit, values["build"].as<std::string>(), values["jobs"].as<int>());
        std::cout << "run " << run_name(plan.name) << " of " << cell.name << "\n";
        std::cout << "ngspice: " << runner.ngspice_version() << ", " << runner.workers() << " workers\n";

        bool failed = false;
        for (const Corner& corner : plan.corners) {
            CharacterizeSetup setup;
            setup.kit = kit;
            setup.header = read_liberty_header(kit.stdcell_liberty(corner.name));
            setup.corner = corner;
            setup.vdd = setup.header.conditions.voltage;
            setup.temperature = setup.header.conditions.temperature;
            setup.grid = plan.grid;
            setup.bounds = read_bounds(plan.bounds);
            setup.slew_index = geometric_index(plan.grid.slew_first, plan.grid.ratio, plan.grid.driver_input_slew_max);
            setup.load_index = geometric_index(plan.grid.load_first, plan.grid.ratio, largest_load);
            setup.decks = "decks";

            ConstraintModels models = characterize_constraints(setup, cell, runner, std::cout);
            for (const std::string& error : models.errors)
                std::cout << "cell " << cell.name << " at " << corner.name << " failed: " << error << "\n";
            for (const std::string& miss : models.misses)
                std::cout << "cell " << cell.name << " at " << corner.name << " misses: " << miss << "\n";
            failed = failed || !models.written();
        }
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
        std::printf("wall time %.1f s\n", seconds);
        return failed ? 1 : 0;
    } catch (const std::exception& error) {
        std::cerr << "headtail_constraints: " << error.what() << "\n";
        return 2;
    }
}
