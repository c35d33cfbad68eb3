// [paths] of the plans, and the paths, twins, names and keys they give.
#include "characterize/cell.hpp"
#include "kit/error.hpp"
#include "liberty/cells.hpp"
#include "path/path.hpp"
#include "plan/plan.hpp"
#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <regex>

using namespace headtail;

namespace {

std::vector<WireFamily> families()
{
    return {{"metal5", "Metal5", 0.2, 1, 0.515, 0.08883e-15}, {"lowcap", "Metal5", 0.2, 2.8, 1.442, 0.03172e-15}};
}

std::vector<CellDescription> cells()
{
    return {read_cell("cells/sg13g2_buf_4.toml"), read_cell("cells/sg13g2_buf_8.toml"),
            read_cell("cells/sg13g2_dfrbp_1.toml"), read_cell("cells/sg13g2_dfrbpq_2.toml"),
            read_cell("cells/sg13g2_sdfbbp_1.toml")};
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no " + from + " in the plan text");
    return text.replace(at, from.size(), to);
}

}  // namespace

TEST(PathPlan, FullPlanCrossesEveryDriverFamilyAndLength)
{
    Plan plan = read_plan("plans/full.toml");
    ASSERT_FALSE(plan.paths.empty());
    EXPECT_DOUBLE_EQ(plan.paths.clock_slew, 40e-12);
    EXPECT_DOUBLE_EQ(plan.paths.clock_period, 2e-9);

    std::vector<Path> paths = plan_paths(plan.paths, families(), cells());
    // three launch and three capture flops, each pair with every driver, family and length and its twins
    ASSERT_EQ(paths.size(), 3u * 3u * (2u * 2u * 8u + 2u));
    EXPECT_EQ(paths.front().name(), "dfrbp_1_buf_4_metal5_50um_dfrbp_1");
    EXPECT_EQ(paths.front().key(), "path:sg13g2_dfrbp_1/sg13g2_buf_4/metal5/50um/sg13g2_dfrbp_1");
    EXPECT_EQ(paths.front().twin_name(), "dfrbp_1_buf_4_twin_dfrbp_1");
    const Path& twin = paths.back();
    EXPECT_TRUE(twin.twin);
    EXPECT_EQ(twin.name(), "sdfbbp_1_buf_8_twin_sdfbbp_1");
    EXPECT_EQ(twin.key(), "path:sg13g2_sdfbbp_1/sg13g2_buf_8/twin/sg13g2_sdfbbp_1");
    EXPECT_EQ(twin.launch_pins.tie_high, (std::vector<std::string>{"RESET_B", "SET_B"}));
    EXPECT_EQ(twin.capture_pins.tie_low, (std::vector<std::string>{"SCD", "SCE"}));
    const Path& q_only = paths[3 * 3 * 2 * 2 * 8 - 1 - 3 * 2 * 2 * 8];
    EXPECT_EQ(q_only.name(), "dfrbpq_2_buf_8_lowcap_1000um_sdfbbp_1");
    EXPECT_TRUE(q_only.launch_pins.inverted_output.empty());
    const Path& first_twin = paths[3 * 3 * 2 * 2 * 8];
    EXPECT_EQ(first_twin.name(), "dfrbp_1_buf_4_twin_dfrbp_1");
    EXPECT_THROW(path_net(twin), Error);

    std::regex key(path_key_pattern);
    for (const Path& path : paths)
        EXPECT_TRUE(std::regex_match(path.key(), key)) << path.key();
    EXPECT_FALSE(std::regex_match(std::string("path:sg13g2_dfrbp_1/sg13g2_buf_4/metal5/sg13g2_dfrbp_1"), key));

    // the wire of the longest lowcap path, and its SPEF net from driver output to capture D
    const Path& longest = paths[2 * 8 + 15];
    EXPECT_EQ(longest.name(), "dfrbp_1_buf_8_lowcap_1000um_dfrbp_1");
    EXPECT_NEAR(longest.wire.resistance, 1442, 1e-9);
    WireNet net = path_net(longest);
    EXPECT_EQ(net.name, "w_dfrbp_1_buf_8_lowcap_1000um_dfrbp_1");
    EXPECT_EQ(net.driver.instance, "d_dfrbp_1_buf_8_lowcap_1000um_dfrbp_1");
    EXPECT_EQ(net.driver.pin, "X");
    EXPECT_EQ(net.receiver.instance, "c_dfrbp_1_buf_8_lowcap_1000um_dfrbp_1");
    EXPECT_EQ(net.receiver.pin, "D");
}

TEST(PathPlan, CiPlanIsAFixedListWithTwins)
{
    Plan plan = read_plan("plans/ci.toml");
    std::vector<Path> paths = plan_paths(plan.paths, families(), cells());
    std::vector<std::string> names;
    for (const Path& path : paths)
        names.push_back(path.name());
    // the four crossed entries, then the three that name their own flop, then the twins
    EXPECT_EQ(names, (std::vector<std::string>{"dfrbp_1_buf_4_metal5_250um_dfrbp_1", "dfrbp_1_buf_4_metal5_1000um_dfrbp_1",
                                               "dfrbp_1_buf_8_lowcap_250um_dfrbp_1", "dfrbp_1_buf_8_lowcap_1000um_dfrbp_1",
                                               "dfrbpq_2_buf_8_lowcap_250um_dfrbp_1", "dfrbp_1_buf_4_metal5_1000um_dfrbpq_2",
                                               "dfrbp_1_buf_4_metal5_1000um_sdfbbp_1",
                                               "dfrbp_1_buf_4_twin_dfrbp_1", "dfrbp_1_buf_8_twin_dfrbp_1",
                                               "dfrbpq_2_buf_8_twin_dfrbp_1", "dfrbp_1_buf_4_twin_dfrbpq_2",
                                               "dfrbp_1_buf_4_twin_sdfbbp_1"}));
    // every CI path is a path of the full plan, whose run writes the path rows
    Plan full = read_plan("plans/full.toml");
    for (const Plan* both : {&plan, &full}) {
        const InputEdgePlan& edge = both->input_edge;
        EXPECT_EQ(edge.launch + " " + edge.receiver + " " + edge.pin, "sg13g2_dfrbp_1 sg13g2_buf_4 A");
        EXPECT_DOUBLE_EQ(edge.clock_slew, 40e-12);
        EXPECT_DOUBLE_EQ(edge.load, 1.7e-15);
    }
    EXPECT_EQ(plan.paths.clock_slew, full.paths.clock_slew);
    EXPECT_EQ(plan.paths.clock_period, full.paths.clock_period);
    std::vector<std::string> keys;
    for (const Path& path : plan_paths(full.paths, families(), cells()))
        keys.push_back(path.key());
    for (const Path& path : paths)
        EXPECT_NE(std::find(keys.begin(), keys.end(), path.key()), keys.end()) << path.key();
}

TEST(PathPlan, FlopPinsFromTheDescription)
{
    FlopPins pins = flop_pins(read_cell("cells/sg13g2_dfrbp_1.toml"));
    EXPECT_EQ(pins.clock, "CLK");
    EXPECT_EQ(pins.data, "D");
    EXPECT_EQ(pins.output, "Q");
    EXPECT_EQ(pins.inverted_output, "Q_N");
    EXPECT_EQ(pins.tie_high, std::vector<std::string>{"RESET_B"});
    EXPECT_TRUE(pins.tie_low.empty());
    EXPECT_THROW(flop_pins(read_cell("cells/sg13g2_buf_4.toml")), Error);
}

TEST(PathPlan, BadPathTablesAreRefused)
{
    std::string text = read_text("plans/ci.toml");
    TemporaryFolder folder;
    auto refused = [&](const std::string& name, const std::string& plan) {
        EXPECT_THROW(read_plan(folder.write(name, plan)), Error) << name;
    };
    refused("foreign_launch.toml", replaced(text, "launch = [\"sg13g2_dfrbp_1\"]", "launch = [\"sg13g2_dfrbpq_4\"]"));
    refused("foreign_entry_flop.toml", replaced(text, "launch = \"sg13g2_dfrbpq_2\"", "launch = \"sg13g2_dfrbpq_4\""));
    refused("repeated_flop_entry.toml", text + "\n[[paths.path]]\nlaunch = \"sg13g2_dfrbpq_2\"\ndriver = \"sg13g2_buf_8\"\n"
                                                "family = \"lowcap\"\nlength_um = 250\n");
    refused("no_slew.toml", replaced(text, "clock_slew_ps = 40.0\nclock_period_ns", "clock_period_ns"));
    refused("zero_period.toml", replaced(text, "clock_period_ns = 2.0", "clock_period_ns = 0.0"));
    refused("both.toml", replaced(text, "[[paths.path]]", "drivers = [\"sg13g2_buf_4\"]\n\n[[paths.path]]"));
    refused("repeated.toml", text + "\n[[paths.path]]\ndriver = \"sg13g2_buf_4\"\nfamily = \"metal5\"\nlength_um = 250\n");
    refused("zero_length.toml", replaced(text, "length_um = 250", "length_um = 0"));
    refused("no_pending.toml", replaced(text, "pending = \"signoff/pending\"\n", ""));
    refused("garbled.toml", replaced(text, "length_um = 250", "length_um = \"250\""));

    refused("edge_without_pin.toml", replaced(text, "pin = \"A\"\n", ""));
    refused("edge_without_load.toml", replaced(text, "load_ff = 1.7", "load_ff = 0.0"));
    refused("edge_without_clock.toml", replaced(text, "clock_slew_ps = 40.0\nload_ff", "load_ff"));
    refused("edge_garbled.toml", replaced(text, "receiver = \"sg13g2_buf_4\"", "receiver = 4"));

    // a family the plan does not have is refused when the paths are made
    Plan plan = read_plan(folder.write("unknown.toml", replaced(text, "family = \"metal5\"", "family = \"metal9\"")));
    EXPECT_THROW(plan_paths(plan.paths, families(), cells()), Error);
}

// R7: paths through a cell that the written Liberty lacks are left out before any view is written
TEST(PathPlan, PathsThroughAMissingCellAreLeftOutAndListed)
{
    std::set<std::string> written = liberty_cells("liberty/headtail_typ_1p20V_25C.lib");
    EXPECT_EQ(written, (std::set<std::string>{"sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_dfrbp_1", "sg13g2_dfrbpq_2",
                                              "sg13g2_sdfbbp_1"}));

    Plan plan = read_plan("plans/ci.toml");
    std::vector<Path> paths = plan_paths(plan.paths, families(), cells());
    std::set<std::string> without_buf_8 = written;
    without_buf_8.erase("sg13g2_buf_8");
    std::string row = "library:liberty:sg13g2_buf_8/typ_1p20V_25C/present";

    PathSelection listed = select_paths(paths, without_buf_8, "typ_1p20V_25C", {row});
    ASSERT_EQ(listed.kept.size(), 7u);
    for (const Path& path : listed.kept)
        EXPECT_EQ(path.driver, "sg13g2_buf_4");
    ASSERT_EQ(listed.dropped.size(), 5u);
    EXPECT_NE(listed.dropped[0].find("path:sg13g2_dfrbp_1/sg13g2_buf_8/lowcap/250um/sg13g2_dfrbp_1 left out"),
              std::string::npos)
        << listed.dropped[0];
    EXPECT_NE(listed.dropped[0].find(row), std::string::npos);
    EXPECT_TRUE(listed.missing_rows.empty());

    // the same without the cell's presence row on the pending list names the row once
    PathSelection unlisted = select_paths(paths, without_buf_8, "typ_1p20V_25C", {});
    EXPECT_EQ(unlisted.missing_rows, std::vector<std::string>{row});

    // every cell present keeps every path
    EXPECT_EQ(select_paths(paths, written, "typ_1p20V_25C", {}).kept.size(), paths.size());

    TemporaryFolder folder;
    EXPECT_THROW(liberty_cells(folder.write("empty.lib", "library (empty) {\n}\n")), Error);
    EXPECT_THROW(liberty_cells((folder.path / "none.lib").string()), Error);
}
