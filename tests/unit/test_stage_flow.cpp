// Wire stages follow the drop rule of paths: a stage whose receiver is not in the written Liberty is
// not timed and stands under that cell's presence row, while the other stages are timed.
#include "characterize/driver_shape.hpp"
#include "kit/error.hpp"
#include "plan/plan.hpp"
#include "stage/flow.hpp"
#include "stage/stage.hpp"
#include "wire/family.hpp"

#include "temporary_folder.hpp"
#include "typical_setup.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace headtail;
namespace fs = std::filesystem;

TEST(StageFlow, StageWhoseReceiverIsMissingIsListedUnderItsCell)
{
    TemporaryFolder folder;
    CharacterizeSetup setup = typical_setup();
    Plan plan = read_plan("plans/ci.toml");
    SpiceRunner runner(setup.kit, (folder.path / "build").string(), 2);
    std::ostringstream ignored;
    setup.input_edge = measure_input_edge(setup, plan.input_edge, runner, ignored);

    // sg13g2_buf_4 into 50 um of metal5 and into 100 um, whose receiver is sg13g2_buf_8
    plan.stages.drivers = {"sg13g2_buf_4"};
    plan.stages.lengths_um = {50, 100};
    plan.stages.input_slews = {30e-12};
    std::vector<WireFamily> families;
    for (const WireFamily& family : read_families(plan.families, setup.kit.tech_lef()))
        if (family.name == "metal5")
            families.push_back(family);
    std::vector<Stage> stages = plan_stages(plan.stages, families);
    ASSERT_EQ(stages.size(), 2u);
    stages[1].receiver = "sg13g2_buf_8";

    // the committed Liberty holds sg13g2_buf_8, so its absence is given by the cell set
    const std::string liberty = "liberty/headtail_typ_1p20V_25C.lib";
    const std::set<std::string> cells{"sg13g2_buf_4", "sg13g2_dfrbp_1"};
    const std::string row = "library:liberty:sg13g2_buf_8/typ_1p20V_25C/present";

    // ngspice simulates every planned stage, before the library is known
    StageSimulation simulation = simulate_stages(setup, plan, stages, runner);
    EXPECT_EQ(simulation.ngspice.size(), 2u);

    plan.pending = folder.write("pending", row + "  not characterised in this test\n");
    std::ostringstream log;
    StageRun listed = run_stages(setup, plan, simulation, liberty, cells, (folder.path / "stages").string(), "test-run",
                                 "test", log);
    EXPECT_NE(log.str().find("stage stage:sg13g2_buf_4/metal5/100um left out: sg13g2_buf_8 is not in the written "
                             "Liberty (" + row + ")"),
              std::string::npos)
        << log.str();
    EXPECT_NE(log.str().find("1 stages judged"), std::string::npos) << log.str();
    EXPECT_NE(listed.report.find("## Stages left out"), std::string::npos);
    EXPECT_NE(listed.figures.find(stages[0].name), std::string::npos);
    EXPECT_EQ(listed.figures.find(stages[1].name), std::string::npos);
    EXPECT_NE(listed.report.find("The driver's input is driven by the mean shape of sg13g2_dfrbp_1 Q into A of "
                                 "sg13g2_buf_4, stretched"),
              std::string::npos);

    // without the presence row the stage check fails and names the row
    plan.pending = folder.write("pending", "unbuilt:other  nothing here\n");
    std::ostringstream unlisted_log;
    StageRun unlisted = run_stages(setup, plan, simulation, liberty, cells, (folder.path / "stages").string(),
                                   "test-run", "test", unlisted_log);
    EXPECT_FALSE(unlisted.holds);
    EXPECT_NE(unlisted_log.str().find("stages were left out for a cell whose row " + row + " is not in"),
              std::string::npos)
        << unlisted_log.str();

    // the left-out stage's own row fails, as it stands under the cell's row instead
    plan.pending = folder.write("pending", row + "  not characterised in this test\n"
                                "stage:sg13g2_buf_4/metal5/100um  misses receiver_slew/rise; worst: x (run test-run)\n");
    std::ostringstream own_log;
    StageRun own = run_stages(setup, plan, simulation, liberty, cells, (folder.path / "stages").string(), "test-run",
                              "test", own_log);
    EXPECT_FALSE(own.holds);
    EXPECT_NE(own_log.str().find("the run left it out"), std::string::npos) << own_log.str();
}
