// sta/time_stages.tcl on two wire stages of the committed Liberty, and on a copy without voltage_map.
#include "kit/error.hpp"
#include "spice/runner.hpp"
#include "stage/compare.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>
#include <regex>
#include <string>
#include <vector>

using namespace headtail;
namespace fs = std::filesystem;

namespace {

const std::vector<std::string> calculators{"dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima", "ccs_ceff"};
const std::vector<std::string> stage_names{"buf_8_metal5_250um_30ps", "buf_8_metal5_500um_30ps"};

struct StaRun {
    int status = 0;
    std::string log;
    std::string json;
};

StaRun time_stages(const TemporaryFolder& folder, const std::string& liberty)
{
    std::string root = fs::current_path().string();
    std::string cases = root + "/tests/cases/sta/";
    std::string log = (folder.path / "sta.log").string();
    StaRun run;
    run.json = (folder.path / "stages.json").string();
    run.status = run_program({find_program("sta"), "-no_init", "-no_splash", "-exit", root + "/sta/time_stages.tcl"},
                             folder.path.string(), log,
                             {{"STAGE_LIB", liberty},
                              {"STAGE_VERILOG", cases + "wire_stages.v"},
                              {"STAGE_TOP", "wire_stages"},
                              {"STAGE_SDC", cases + "wire_stages.sdc"},
                              {"STAGE_SPEF", cases + "wire_stages.spef"},
                              {"STAGE_NAMES", stage_names[0] + " " + stage_names[1]},
                              {"STAGE_JSON", run.json}});
    run.log = read_text(log);
    return run;
}

}  // namespace

TEST(TimeStages, FiveCalculatorsWithPrimaOnTheCcsTables)
{
    TemporaryFolder folder;
    StaRun run = time_stages(folder, fs::current_path().string() + "/liberty/headtail_typ_1p20V_25C.lib");
    std::cout << run.log;
    ASSERT_EQ(run.status, 0);

    StaStageResults results = read_stage_json(run.json, calculators, stage_names);
    for (const std::string& name : stage_names) {
        const StaStage& prima = results.at("prima").at(name);
        const StaStage& table = results.at("dmp_ceff_elmore").at(name);
        EXPECT_TRUE(prima.ccs_rise) << name;
        EXPECT_TRUE(prima.ccs_fall) << name;
        EXPECT_FALSE(results.at("arnoldi").at(name).ccs_rise) << name;
        EXPECT_NE(prima.rise.driver_delay, table.rise.driver_delay) << name;
        EXPECT_GT(prima.rise.net_delay, 0) << name;
        EXPECT_GT(prima.fall.receiver_slew, prima.fall.driver_slew) << name;
    }
}

TEST(TimeStages, LibertyWithoutVoltageMapFails)
{
    TemporaryFolder folder;
    std::string text = read_text("liberty/headtail_typ_1p20V_25C.lib");
    ASSERT_NE(text.find("voltage_map (VDD"), std::string::npos);
    std::string liberty =
        folder.write("no_voltage_map.lib", std::regex_replace(text, std::regex(" *voltage_map \\([^)]*\\);\n"), ""));
    StaRun run = time_stages(folder, liberty);
    std::cout << run.log;
    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.log.find("time_stages: FAIL prima delay calculation"), std::string::npos);
    EXPECT_FALSE(fs::exists(run.json));
}
