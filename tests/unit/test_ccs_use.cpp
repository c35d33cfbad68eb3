// OpenSTA's prima on the committed Liberty: a driver on a wire of the load index simulates the CCS
// tables on both edges, and one whose wire lies past the load index is caught falling back.
#include "kit/error.hpp"
#include "spice/runner.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

using namespace headtail;
namespace fs = std::filesystem;

namespace {

struct StaRun {
    int status = 0;
    std::string log;
};

StaRun ccs_use(const std::string& spef)
{
    TemporaryFolder folder;
    std::string root = fs::current_path().string();
    std::string log = (folder.path / "sta.log").string();
    StaRun run;
    run.status = run_program({find_program("sta"), "-no_init", "-no_splash", "-exit", root + "/sta/ccs_use.tcl"},
                             folder.path.string(), log,
                             {{"CCS_LIB", root + "/liberty/headtail_typ_1p20V_25C.lib"},
                              {"CCS_VERILOG", root + "/tests/cases/sta/ccs_stage.v"},
                              {"CCS_TOP", "ccs_stage"},
                              {"CCS_SDC", root + "/tests/cases/sta/ccs_stage.sdc"},
                              {"CCS_SPEF", root + "/tests/cases/sta/" + spef},
                              {"CCS_FROM", "driver/A"},
                              {"CCS_TO", "driver/X"}});
    std::ifstream in(log);
    std::stringstream text;
    text << in.rdbuf();
    run.log = text.str();
    return run;
}

}  // namespace

TEST(CcsUse, PrimaSimulatesTheTablesOnBothEdges)
{
    StaRun run = ccs_use("ccs_stage.spef");
    std::cout << run.log;
    EXPECT_EQ(run.status, 0);
    EXPECT_NE(run.log.find("ccs_use: rise driver/A -> driver/X prima ccs"), std::string::npos);
    EXPECT_NE(run.log.find("ccs_use: fall driver/A -> driver/X prima ccs"), std::string::npos);
    EXPECT_EQ(run.log.find("Warning"), std::string::npos);
    EXPECT_EQ(run.log.find("FAIL"), std::string::npos);
}

TEST(CcsUse, WireOutsideTheLoadIndexIsCaughtFallingBack)
{
    StaRun run = ccs_use("ccs_stage_outside_grid.spef");
    std::cout << run.log;
    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.log.find("ccs_use: rise driver/A -> driver/X prima table"), std::string::npos);
    EXPECT_NE(run.log.find("FAIL rise: prima did not simulate driver/X"), std::string::npos);
}
