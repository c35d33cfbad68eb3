#include "characterize/cell.hpp"
#include "kit/error.hpp"
#include "plan/plan.hpp"
#include "stage/stage.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>

using namespace headtail;
namespace fs = std::filesystem;

namespace {


const std::string nand_pins =
    "name = \"sg13g2_nand2_1\"\n"
    "\n"
    "[[pin]]\n"
    "name = \"A\"\n"
    "direction = \"input\"\n"
    "\n"
    "[[pin]]\n"
    "name = \"B\"\n"
    "direction = \"input\"\n"
    "\n";

const std::string nand_output =
    "[[pin]]\n"
    "name = \"Y\"\n"
    "direction = \"output\"\n"
    "function = \"!(A&B)\"\n"
    "\n";

std::string nand_arc(const std::string& sense)
{
    return "[[arc]]\n"
           "related = \"A\"\n"
           "output = \"Y\"\n"
           "sense = \"" + sense + "\"\n"
           "side = { B = 1 }\n"
           "\n";
}

const std::string nand_leakage =
    "[[leakage]]\n"
    "when = \"!A&!B\"\n"
    "levels = { A = 0, B = 0 }\n";

// plans/full.toml with its two CCS lines replaced
std::string plan_with(const std::string& ccs_lines)
{
    std::string text = read_text("plans/full.toml");
    std::string lines = "ccs_samples = 48\nccs_window_samples = 400\n";
    size_t found = text.find(lines);
    if (found == std::string::npos)
        fail("plans/full.toml has no CCS lines");
    return text.replace(found, lines.size(), ccs_lines);
}

}  // namespace

TEST(ReadCell, Buffer)
{
    CellDescription cell = read_cell("cells/sg13g2_buf_4.toml");
    EXPECT_EQ(cell.name, "sg13g2_buf_4");
    ASSERT_EQ(cell.pins.size(), 2u);
    EXPECT_EQ(cell.pin("A").direction, "input");
    EXPECT_EQ(cell.pin("X").direction, "output");
    EXPECT_EQ(cell.pin("X").function, "A");
    ASSERT_EQ(cell.arcs.size(), 1u);
    EXPECT_EQ(cell.arcs[0].related, "A");
    EXPECT_EQ(cell.arcs[0].output, "X");
    EXPECT_EQ(cell.arcs[0].sense, "positive_unate");
    ASSERT_EQ(cell.leakage.size(), 2u);
    EXPECT_EQ(cell.leakage[0].levels.at("A"), 0);
    EXPECT_EQ(cell.leakage[1].levels.at("A"), 1);
}

TEST(ReadCell, WrittenNandReads)
{
    TemporaryFolder folder;
    std::string path = folder.write("nand.toml", nand_pins + nand_output + nand_arc("negative_unate") + nand_leakage);
    CellDescription cell = read_cell(path);
    ASSERT_EQ(cell.arcs.size(), 1u);
    EXPECT_EQ(cell.arcs[0].side.at("B"), 1);
}

TEST(ReadCell, UnknownSenseThrows)
{
    TemporaryFolder folder;
    std::string path = folder.write("nand.toml", nand_pins + nand_output + nand_arc("non_unate") + nand_leakage);
    EXPECT_THROW(read_cell(path), Error);
}

TEST(ReadCell, OutputWithoutFunctionThrows)
{
    TemporaryFolder folder;
    std::string output = "[[pin]]\nname = \"Y\"\ndirection = \"output\"\n\n";
    std::string path = folder.write("nand.toml", nand_pins + output + nand_arc("negative_unate") + nand_leakage);
    EXPECT_THROW(read_cell(path), Error);
}

TEST(ReadCell, LeakageStateLackingInputThrows)
{
    TemporaryFolder folder;
    std::string leakage = "[[leakage]]\nwhen = \"!A\"\nlevels = { A = 0 }\n";
    std::string path = folder.write("nand.toml", nand_pins + nand_output + nand_arc("negative_unate") + leakage);
    EXPECT_THROW(read_cell(path), Error);
}

TEST(ReadPlan, FullAndCi)
{
    for (const char* path : {"plans/full.toml", "plans/ci.toml"}) {
        Plan plan = read_plan(path);
        EXPECT_EQ(plan.kit, "ihp-sg13g2") << path;
        EXPECT_FALSE(plan.cells.empty()) << path;
        ASSERT_FALSE(plan.corners.empty()) << path;
        EXPECT_EQ(plan.corners[0].name, "typ_1p20V_25C") << path;
        EXPECT_DOUBLE_EQ(plan.grid.slew_first, 5e-12) << path;
        EXPECT_DOUBLE_EQ(plan.grid.load_first, 0.5e-15) << path;
        EXPECT_DOUBLE_EQ(plan.grid.longest_wire_um, 1000) << path;
    }
    EXPECT_EQ(read_plan("plans/full.toml").name, "full");
    EXPECT_EQ(read_plan("plans/ci.toml").name, "ci");
}

TEST(ReadPlan, MissingSlewFirstThrows)
{
    std::string text = read_text("plans/full.toml");
    std::string line = "slew_first_ps = 5.0\n";
    size_t found = text.find(line);
    ASSERT_NE(found, std::string::npos);
    text.erase(found, line.size());

    TemporaryFolder folder;
    std::string path = folder.write("plan.toml", text);
    EXPECT_THROW(read_plan(path), Error);
}

TEST(ReadPlan, StepLimit)
{
    for (const char* path : {"plans/full.toml", "plans/ci.toml"})
        EXPECT_DOUBLE_EQ(read_plan(path).grid.step_limit, 4e-12) << path;

    std::string text = read_text("plans/full.toml");
    std::string line = "step_limit_ps = 4.0\n";
    size_t found = text.find(line);
    ASSERT_NE(found, std::string::npos);
    TemporaryFolder folder;
    EXPECT_THROW(read_plan(folder.write("none.toml", std::string(text).erase(found, line.size()))), Error);
    EXPECT_THROW(read_plan(folder.write("fine.toml", std::string(text).replace(found, line.size(), "step_limit_ps = 1.0\n"))),
                 Error);
    EXPECT_DOUBLE_EQ(
        read_plan(folder.write("above.toml", std::string(text).replace(found, line.size(), "step_limit_ps = 1.01\n")))
            .grid.step_limit,
        1.01e-12);
    EXPECT_THROW(read_plan(folder.write("text.toml", std::string(text).replace(found, line.size(), "step_limit_ps = \"4\"\n"))),
                 Error);
}

TEST(ReadPlan, PathStep)
{
    for (const char* path : {"plans/full.toml", "plans/ci.toml"}) {
        GridSettings grid = read_plan(path).grid;
        EXPECT_DOUBLE_EQ(grid.path_step_limit, 1e-12) << path;
        EXPECT_DOUBLE_EQ(grid.path_step_agreement, 0.1e-12) << path;
    }

    std::string text = read_text("plans/full.toml");
    TemporaryFolder folder;
    for (const std::string line : {"path_step_limit_ps = 1.0\n", "path_step_agreement_ps = 0.1\n"}) {
        size_t found = text.find(line);
        ASSERT_NE(found, std::string::npos) << line;
        std::string key = line.substr(0, line.find(' '));
        EXPECT_THROW(read_plan(folder.write("none.toml", std::string(text).erase(found, line.size()))), Error) << key;
        EXPECT_THROW(read_plan(folder.write("zero.toml", std::string(text).replace(found, line.size(), key + " = 0.0\n"))),
                     Error)
            << key;
    }
}

TEST(ReadPlan, CcsSamples)
{
    TemporaryFolder folder;
    Plan plan = read_plan(folder.write("least.toml", plan_with("ccs_samples = 2\nccs_window_samples = 4\n")));
    EXPECT_EQ(plan.grid.ccs_samples, 2);
    EXPECT_EQ(plan.grid.ccs_window_samples, 4);

    EXPECT_THROW(read_plan(folder.write("one.toml", plan_with("ccs_samples = 1\nccs_window_samples = 4\n"))), Error);
    EXPECT_THROW(read_plan(folder.write("narrow.toml", plan_with("ccs_samples = 2\nccs_window_samples = 3\n"))), Error);
    EXPECT_THROW(read_plan(folder.write("none.toml", plan_with("ccs_window_samples = 400\n"))), Error);
}

TEST(ReadPlan, Stages)
{
    Plan full = read_plan("plans/full.toml");
    ASSERT_FALSE(full.stages.empty());
    EXPECT_EQ(full.stages.segments, 50);
    ASSERT_EQ(full.stages.input_slews.size(), 2u);
    EXPECT_DOUBLE_EQ(full.stages.input_slews[1], 120e-12);
    EXPECT_EQ(full.pending, "signoff/pending");

    // CI times the whole stage grid of the main job
    Plan ci = read_plan("plans/ci.toml");
    EXPECT_EQ(ci.stages.drivers, full.stages.drivers);
    EXPECT_EQ(ci.stages.lengths_um, full.stages.lengths_um);
    EXPECT_EQ(ci.stages.input_slews, full.stages.input_slews);
    EXPECT_EQ(ci.stages.segments, full.stages.segments);
    EXPECT_EQ(ci.pending, full.pending);

    std::vector<WireFamily> families{{"metal5", "Metal5", 0.2, 1, 0.515, 0.08883e-15},
                                     {"lowcap", "Metal5", 0.2, 2.8, 1.442, 0.03172e-15}};
    std::vector<Stage> stages = plan_stages(full.stages, families);
    ASSERT_EQ(stages.size(), 2u * 2u * 2u * 7u);
    EXPECT_EQ(stages.front().name, "buf_4_metal5_50um_30ps");
    EXPECT_EQ(stages.back().name, "buf_8_lowcap_1000um_120ps");
    EXPECT_NEAR(stages.back().wire.resistance, 1442, 1e-9);
    EXPECT_NEAR(stages.back().wire.capacitance, 31.72e-15, 1e-24);

    // a stage driver outside the plan's cells, and no segments, are refused
    std::string text = read_text("plans/full.toml");
    TemporaryFolder folder;
    std::string foreign = text;
    std::string drivers = "drivers = [\"sg13g2_buf_4\"";
    foreign.replace(foreign.find(drivers), drivers.size(), "drivers = [\"sg13g2_inv_1\"");
    EXPECT_THROW(read_plan(folder.write("foreign.toml", foreign)), Error);
    std::string none = text;
    none.replace(none.find("segments = 50"), 13, "segments = 0");
    EXPECT_THROW(read_plan(folder.write("none.toml", none)), Error);

    // stages need the pending list their rows are checked against
    std::string unlisted = text;
    unlisted.replace(unlisted.find("pending = \"signoff/pending\"\n"), 27, "");
    EXPECT_THROW(read_plan(folder.write("unlisted.toml", unlisted)), Error);
}

TEST(ReadPlan, LibraryAndSample)
{
    Plan ci = read_plan("plans/ci.toml");
    Plan full = read_plan("plans/full.toml");
    EXPECT_TRUE(ci.library.sample_only);
    EXPECT_EQ(ci.library.sample, (std::vector<std::string>{"sg13g2_buf_4", "sg13g2_dfrbp_1"}));
    EXPECT_EQ(ci.characterised(), ci.library.sample);
    EXPECT_EQ(ci.library.timing_folder, "liberty");
    EXPECT_EQ(timing_library_path(ci, "build", "typ_1p20V_25C"), "liberty/headtail_typ_1p20V_25C.lib");

    // the main job characterises every cell and takes CI's sample
    EXPECT_FALSE(full.library.sample_only);
    EXPECT_EQ(full.library.sample, ci.library.sample);
    EXPECT_EQ(full.characterised(), full.cells);
    EXPECT_EQ(timing_library_path(full, "build", "typ_1p20V_25C"), "build/lib/typ_1p20V_25C/headtail_typ_1p20V_25C.lib");
    EXPECT_EQ(sample_library_path("build", "typ_1p20V_25C"), "build/lib/sample/typ_1p20V_25C/headtail_typ_1p20V_25C.lib");
    EXPECT_DOUBLE_EQ(ci.grid.bisection_step_limit, 4e-12);
}

TEST(ReadPlan, GarbledLibraryThrows)
{
    std::string text = read_text("plans/ci.toml");
    auto changed = [&](const std::string& from, const std::string& to) {
        std::string out = text;
        size_t at = out.find(from);
        if (at == std::string::npos)
            fail("no " + from + " in plans/ci.toml");
        return out.replace(at, from.size(), to);
    };
    TemporaryFolder folder;
    auto failure = [&](const std::string& name, const std::string& plan) {
        try {
            read_plan(folder.write(name, plan));
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no failure");
    };
    EXPECT_NE(failure("cell.toml", changed("sample = [\"sg13g2_buf_4\"", "sample = [\"sg13g2_inv_1\""))
                  .find("must name cells of the plan"),
              std::string::npos);
    EXPECT_NE(failure("kind.toml", changed("characterise = \"sample\"", "characterise = \"some\"")).find("cells or sample"),
              std::string::npos);
    EXPECT_NE(failure("timing.toml", changed("timing = \"liberty\"\n", "")).find("needs library.timing"),
              std::string::npos);
    EXPECT_NE(failure("twice.toml", changed("sample = [\"sg13g2_buf_4\", \"sg13g2_dfrbp_1\"]",
                                            "sample = [\"sg13g2_buf_4\", \"sg13g2_buf_4\"]"))
                  .find("names a cell twice"),
              std::string::npos);
    EXPECT_NE(failure("both.toml", changed("timing = \"liberty\"\n", "timing = \"liberty\"\nsample_plan = \"plans/ci.toml\"\n"))
                  .find("not both"),
              std::string::npos);
    EXPECT_NE(failure("none.toml", changed("[library]", "[other]")).find("library.characterise"), std::string::npos);

    // a sample_plan that takes its sample from a third plan is refused, so plans cannot loop
    std::string full = read_text("plans/full.toml");
    std::string looped = full.replace(full.find("sample_plan = \"plans/ci.toml\""), 29,
                                      "sample_plan = \"" + (folder.path / "full.toml").string() + "\"");
    std::string path = folder.write("full.toml", looped);
    EXPECT_THROW(read_plan(path), Error);
}
