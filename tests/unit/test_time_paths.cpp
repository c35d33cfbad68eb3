// sta/time_paths.tcl on the views of the CI plan's paths with the committed Liberty.
#include "characterize/cell.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "liberty/cells.hpp"
#include "path/path.hpp"
#include "plan/plan.hpp"
#include "path/sta.hpp"
#include "path/views.hpp"
#include "spice/runner.hpp"
#include "wire/family.hpp"
#include "wire/spef.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <regex>
#include <string>
#include <vector>

using namespace headtail;
namespace fs = std::filesystem;
using nlohmann::json;

namespace {

const std::vector<std::string> calculators{"dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima", "ccs_ceff"};

struct StaRun {
    int status = 0;
    std::string log;
    std::string json;
};

// The views of the CI paths, written once for every test
struct CiViews {
    TemporaryFolder folder;
    std::vector<Path> paths;
    std::vector<std::string> names;
    std::map<std::string, std::string> files;   // PATH_ setting -> file

    CiViews()
    {
        Plan plan = read_plan("plans/ci.toml");
        std::vector<WireFamily> families = read_families(plan.families, open_kit(plan.kit).tech_lef());
        std::vector<CellDescription> cells;
        for (const std::string& name : plan.cells)
            cells.push_back(read_cell("cells/" + name + ".toml"));
        paths = plan_paths(plan.paths, families, cells);
        for (const Path& path : paths)
            names.push_back(path.name());

        files["LIB"] = fs::current_path().string() + "/liberty/headtail_typ_1p20V_25C.lib";
        files["VERILOG"] = folder.write("paths.v", path_verilog("paths", paths));
        files["SDC"] = folder.write("paths.sdc", path_sdc(paths, plan.paths.clock_slew, plan.paths.clock_period, 1e-9));
        files["SPEF"] = folder.write("paths.spef", spef_text("paths", path_nets(paths)));
    }
};

const CiViews& ci_views()
{
    static CiViews views;
    return views;
}

// settings replace the views' own files, or add PATH_CALCULATORS
StaRun time_paths(const TemporaryFolder& folder, const std::string& label,
                  const std::map<std::string, std::string>& settings = {})
{
    const CiViews& views = ci_views();
    std::string names;
    for (const std::string& name : views.names)
        names += (names.empty() ? "" : " ") + name;
    StaRun run;
    run.json = (folder.path / (label + ".json")).string();
    std::map<std::string, std::string> values = views.files;
    values["TOP"] = "paths";
    values["NAMES"] = names;
    values["JSON"] = run.json;
    for (const auto& [name, value] : settings)
        values[name] = value;
    std::vector<std::pair<std::string, std::string>> environment;
    for (const auto& [name, value] : values)
        environment.emplace_back("PATH_" + name, value);

    std::string log = (folder.path / (label + ".log")).string();
    run.status = run_program({find_program("sta"), "-no_init", "-no_splash", "-exit",
                              fs::current_path().string() + "/sta/time_paths.tcl"},
                             folder.path.string(), log, environment);
    run.log = read_text(log);
    return run;
}

// The run under every calculator, shared by the tests that read it
const StaRun& full_run()
{
    static TemporaryFolder folder;
    static StaRun run = time_paths(folder, "full");
    return run;
}

}  // namespace

TEST(TimePaths, EveryCalculatorTimesEveryPath)
{
    const StaRun& run = full_run();
    std::cout << run.log;
    ASSERT_EQ(run.status, 0);
    EXPECT_EQ(run.log.find("Warning"), std::string::npos);

    const CiViews& views = ci_views();
    StaPathResults results = read_path_json(run.json, calculators, views.names);
    EXPECT_EQ(read_path_json(run.json).size(), calculators.size());
    for (const std::string& calculator : calculators)
        for (const Path& path : views.paths) {
            const PathTiming& timing = results.at(calculator).at(path.name());
            EXPECT_EQ(timing.path, path.name());
            EXPECT_EQ(timing.rise.d_direction, 1);
            EXPECT_EQ(timing.fall.q_direction, -1);
            for (const PathFigures* figures : {&timing.rise, &timing.fall}) {
                if (path.twin)
                    EXPECT_EQ(figures->net_delay, 0) << calculator << " " << path.name();
                else
                    EXPECT_GT(figures->net_delay, 0) << calculator << " " << path.name();
                EXPECT_GT(figures->launch_delay, 50e-12) << calculator << " " << path.name();
                EXPECT_GT(figures->d_slew, 0) << calculator << " " << path.name();
            }
        }
}

// The figures are rounded to 1 fs. A swapped edge is off by 20 ps or more on these paths and a doubled
// figure by far more.
TEST(TimePaths, ArrivalIsLaunchDelayPlusDriverStage)
{
    const StaRun& run = full_run();
    ASSERT_EQ(run.status, 0) << run.log;
    StaPathResults results = read_path_json(run.json, calculators, ci_views().names);
    const double tolerance = 10e-15;

    for (const std::string& calculator : calculators)
        for (const auto& [name, timing] : results.at(calculator)) {
            std::string where = calculator + " " + name;
            const PathFigures &rise = timing.rise, &fall = timing.fall;
            double rise_sum = rise.launch_delay + rise.driver_stage;
            double fall_sum = fall.launch_delay + fall.driver_stage;
            // the rising and falling launch of sg13g2_dfrbpq_2 into sg13g2_buf_8 arrive within 0.2 ps
            // of each other, so only the paths launched by sg13g2_dfrbp_1 show a swapped edge here
            if (name.rfind("dfrbp_1_", 0) == 0) {
                ASSERT_GT(std::abs(rise_sum - fall_sum), 100 * tolerance) << where;
            }
            EXPECT_NEAR(rise.arrival, rise_sum, tolerance) << where;
            EXPECT_NEAR(fall.arrival, fall_sum, tolerance) << where;
            EXPECT_NEAR(rise.driver_stage, rise.driver_delay + rise.net_delay, tolerance) << where;
            EXPECT_NEAR(fall.driver_stage, fall.driver_delay + fall.net_delay, tolerance) << where;
        }
}

// report_checks prints four digits in seconds and report_dcalc the digits asked for, in ns.
TEST(TimePaths, FiguresAgreeWithReportChecksAndReportDcalc)
{
    const StaRun& run = full_run();
    ASSERT_EQ(run.status, 0) << run.log;
    const CiViews& views = ci_views();
    const std::string name = "dfrbp_1_buf_4_metal5_1000um_dfrbp_1";
    const PathTiming timing = read_path_json(run.json, {"dmp_ceff_elmore"}, {name}).at("dmp_ceff_elmore").at(name);

    TemporaryFolder folder;
    std::string script = folder.write("reports.tcl",
        "read_liberty " + views.files.at("LIB") + "\n"
        "read_verilog " + views.files.at("VERILOG") + "\n"
        "link_design paths\n"
        "read_sdc " + views.files.at("SDC") + "\n"
        "set_delay_calculator dmp_ceff_elmore\n"
        "read_spef " + views.files.at("SPEF") + "\n"
        "report_checks -rise_to c_" + name + "/D -format json\n"
        "report_checks -fall_to c_" + name + "/D -format json\n"
        "report_dcalc -from l_" + name + "/CLK -to l_" + name + "/Q -digits 8\n");
    std::string log = (folder.path / "reports.log").string();
    ASSERT_EQ(run_program({find_program("sta"), "-no_init", "-no_splash", "-exit", script}, folder.path.string(), log,
                          {}),
              0);
    std::string text = read_text(log);

    std::vector<double> arrivals;
    std::regex arrival("\"data_arrival_time\": (\\S+),");
    for (auto match = std::sregex_iterator(text.begin(), text.end(), arrival); match != std::sregex_iterator(); ++match)
        arrivals.push_back(std::stod((*match)[1]));
    ASSERT_EQ(arrivals.size(), 2u) << text;
    EXPECT_NEAR(arrivals[0], timing.rise.arrival, 0.06e-12);
    EXPECT_NEAR(arrivals[1], timing.fall.arrival, 0.06e-12);

    std::smatch match;
    ASSERT_TRUE(std::regex_search(text, match, std::regex("CLK \\^ -> Q \\^[^]*?Delay = (\\S+)[^]*?"
                                                          "CLK \\^ -> Q v[^]*?Delay = (\\S+)")))
        << text;
    EXPECT_NEAR(std::stod(match[1]) * 1e-9, timing.rise.launch_delay, 10e-15);
    EXPECT_NEAR(std::stod(match[2]) * 1e-9, timing.fall.launch_delay, 10e-15);
}

// The slack of the longest CI path from the JSON's own figures, its capture edge against the SDC's
// period, its setup time against the committed Liberty's table at the JSON's D slew and the SDC's
// clock slew, and both against report_checks, which prints six digits in ns here.
TEST(TimePaths, HandCheckOfOneSetupSlack)
{
    const StaRun& run = full_run();
    ASSERT_EQ(run.status, 0) << run.log;
    const CiViews& views = ci_views();
    const std::string name = "dfrbp_1_buf_4_metal5_1000um_dfrbp_1";
    json document = json::parse(read_text(run.json));
    ASSERT_EQ(document["time_unit_s"].get<double>(), 1e-9);
    const json& rise = document["calculators"]["dmp_ceff_elmore"][name]["rise"];
    double arrival = rise["arrival"].get<double>();
    double setup_time = rise["setup_time"].get<double>();
    double capture_edge = rise["capture_edge"].get<double>();
    double slack = rise["setup_slack"].get<double>();
    std::printf("capture edge %.6f ns less setup time %.6f ns less arrival %.6f ns = %.6f ns, JSON %.6f ns\n",
                capture_edge, setup_time, arrival, capture_edge - setup_time - arrival, slack);
    EXPECT_NEAR(slack, capture_edge - setup_time - arrival, 1e-8);
    EXPECT_NEAR(capture_edge, 2.0, 1e-6);

    Table2D table = read_constraint_table(views.files.at("LIB"), "sg13g2_dfrbp_1", "D", "CLK", "setup_rising",
                                          "rise_constraint");
    double d_slew = rise["d_slew"].get<double>() * 1e-9;
    EXPECT_NEAR(setup_time * 1e-9, table.interpolate(d_slew, 40e-12), 1e-15);

    TemporaryFolder folder;
    std::string script = folder.write("report.tcl",
        "read_liberty " + views.files.at("LIB") + "\n"
        "read_verilog " + views.files.at("VERILOG") + "\n"
        "link_design paths\n"
        "read_sdc " + views.files.at("SDC") + "\n"
        "set_delay_calculator dmp_ceff_elmore\n"
        "read_spef " + views.files.at("SPEF") + "\n"
        "report_checks -rise_to c_" + name + "/D -digits 6\n");
    std::string log = (folder.path / "report.log").string();
    ASSERT_EQ(run_program({find_program("sta"), "-no_init", "-no_splash", "-exit", script}, folder.path.string(), log,
                          {}),
              0);
    std::string text = read_text(log);
    std::smatch match;
    ASSERT_TRUE(std::regex_search(text, match, std::regex("-(\\S+)\\s+\\S+\\s+library setup time"))) << text;
    EXPECT_NEAR(std::stod(match[1]), setup_time, 0.6e-6);
    // The JSON's arrival is rounded to 1 fs, and report_checks rounds its slack to the sixth digit.
    ASSERT_TRUE(std::regex_search(text, match, std::regex("(\\S+)\\s+slack \\(MET\\)"))) << text;
    EXPECT_NEAR(std::stod(match[1]), slack, 1.1e-6);
}

TEST(TimePaths, MissingOrGarbledSetupFigureIsRefused)
{
    const StaRun& run = full_run();
    ASSERT_EQ(run.status, 0) << run.log;
    const std::string name = ci_views().names.back();
    json document = json::parse(read_text(run.json));
    TemporaryFolder folder;
    for (const char* figure : {"setup_slack", "setup_time", "capture_edge"}) {
        json copy = document;
        copy["calculators"]["arnoldi"][name]["fall"].erase(figure);
        EXPECT_THROW(read_path_json(folder.write("missing.json", copy.dump())), Error) << figure;
        copy = document;
        json& entry = copy["calculators"]["arnoldi"][name]["fall"];
        entry[figure] = entry[figure].dump();
        EXPECT_THROW(read_path_json(folder.write("text.json", copy.dump())), Error) << figure;
        copy = document;
        copy["calculators"]["arnoldi"][name]["fall"][figure] = nullptr;
        EXPECT_THROW(read_path_json(folder.write("null.json", copy.dump())), Error) << figure;
    }
}

TEST(TimePaths, MissingViewFails)
{
    TemporaryFolder folder;
    for (const char* view : {"LIB", "VERILOG", "SDC", "SPEF"}) {
        StaRun run = time_paths(folder, view, {{view, (folder.path / "missing").string()}});
        EXPECT_NE(run.status, 0) << view;
        EXPECT_NE(run.log.find("time_paths: FAIL read_"), std::string::npos) << view << "\n" << run.log;
        EXPECT_FALSE(fs::exists(run.json)) << view;
    }
}

TEST(TimePaths, GarbledJsonIsRefused)
{
    const StaRun& run = full_run();
    ASSERT_EQ(run.status, 0) << run.log;
    const std::string name = ci_views().names.front();
    json document = json::parse(read_text(run.json));
    json& entry = document["calculators"]["dmp_ceff_elmore"][name];

    TemporaryFolder folder;
    auto refused = [&](const std::string& label, const json& garbled) {
        std::string file = folder.write(label + ".json", garbled.dump());
        EXPECT_THROW(read_path_json(file, calculators, ci_views().names), Error) << label;
        EXPECT_THROW(read_path_json(file), Error) << label;
    };
    json copy = document;
    copy["calculators"]["dmp_ceff_elmore"].erase(name);
    refused("no_path", copy);
    copy = document;
    copy["calculators"]["dmp_ceff_elmore"][name].erase("fall");
    refused("no_edge", copy);
    copy = document;
    copy["calculators"]["dmp_ceff_elmore"][name]["rise"].erase("net_delay");
    refused("no_figure", copy);
    copy = document;
    copy["calculators"]["dmp_ceff_elmore"][name]["rise"]["arrival"] = entry["rise"]["arrival"].dump();
    refused("string_figure", copy);
    copy = document;
    copy["calculators"] = json::object();
    refused("no_calculators", copy);

    copy = document;
    copy["calculators"].erase("prima");
    std::string file = folder.write("no_prima.json", copy.dump());
    EXPECT_THROW(read_path_json(file, calculators, ci_views().names), Error);
    EXPECT_EQ(read_path_json(file).size(), calculators.size() - 1);

    EXPECT_THROW(read_path_json(folder.write("cut.json", read_text(run.json).substr(0, 200))), Error);
}

// The product drops such paths before it writes the views, but the script must not time a black box.
TEST(TimePaths, LibertyWithoutACellOfThePathsFails)
{
    TemporaryFolder folder;
    std::string text = read_text(ci_views().files.at("LIB"));
    size_t begin = text.find("  cell (sg13g2_buf_8) {");
    size_t end = text.find("  cell (", begin + 1);
    ASSERT_NE(begin, std::string::npos);
    ASSERT_NE(end, std::string::npos);
    std::string liberty = folder.write("no_buf_8.lib", text.erase(begin, end - begin));

    StaRun run = time_paths(folder, "no_buf_8", {{"LIB", liberty}});
    std::cout << run.log;
    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.log.find("time_paths: FAIL link_design printed: Warning"), std::string::npos);
    EXPECT_NE(run.log.find("sg13g2_buf_8"), std::string::npos);
    EXPECT_FALSE(fs::exists(run.json));
}

// A virtual clock leaves the flops unclocked, and a disabled driver leaves the capture pin untimed.
TEST(TimePaths, UnclockedOrUntimedPathFails)
{
    TemporaryFolder folder;
    const CiViews& views = ci_views();
    std::string sdc = read_text(views.files.at("SDC"));
    // sta refuses set_clock_transition on a virtual clock with a warning, so the line goes too.
    std::string virtual_clock = folder.write(
        "virtual.sdc",
        std::regex_replace(std::regex_replace(sdc, std::regex(" \\[get_ports clk\\]"), ""),
                           std::regex("set_clock_transition[^\n]*\n"), ""));
    std::string disabled =
        folder.write("disabled.sdc", sdc + "set_disable_timing [get_cells d_" + views.names.front() + "]\n");

    StaRun run = time_paths(folder, "virtual", {{"SDC", virtual_clock}, {"CALCULATORS", "dmp_ceff_elmore"}});
    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.log.find("time_paths: FAIL paths needs exactly one clock, on port clk"), std::string::npos)
        << run.log;

    run = time_paths(folder, "disabled", {{"SDC", disabled}, {"CALCULATORS", "dmp_ceff_elmore"}});
    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.log.find("time_paths: FAIL dmp_ceff_elmore " + views.names.front() +
                           " rise capture pin arrival is not a finite number"),
              std::string::npos)
        << run.log;
    EXPECT_FALSE(fs::exists(run.json));
}
