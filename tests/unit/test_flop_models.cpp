// The flops' Liberty groups against the kit's Verilog models, simulated with Icarus Verilog.
#include "characterize/cell.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "spice/runner.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

using namespace headtail;

namespace {

// The module of one cell from the kit's Verilog, whose other modules Icarus cannot parse
std::string kit_module(const Kit& kit, const std::string& cell)
{
    std::string text = read_text(kit.root + "/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v");
    std::size_t begin = text.find("module " + cell + " ");
    if (begin == std::string::npos)
        fail("no module " + cell + " in the kit's Verilog");
    std::size_t end = text.find("endmodule", begin);
    if (end == std::string::npos)
        fail("module " + cell + " of the kit's Verilog is not closed");
    return text.substr(begin, end + 9 - begin) + "\n";
}

// The lines that the testbench prints, with the kit's module of cell and its primitives
std::vector<std::string> simulate(const Kit& kit, const std::string& cell, const std::string& bench,
                                  const std::string& top, const TemporaryFolder& folder)
{
    std::string model = folder.write("model.v", kit_module(kit, cell));
    std::string udp = kit.root + "/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v";
    std::string compiled = (folder.path / "bench.vvp").string();
    std::string folder_path = folder.path.string();
    int status = run_program({find_program("iverilog"), "-o", compiled, "-s", top, std::filesystem::absolute(bench).string(), model, udp},
                             folder_path, folder_path + "/iverilog.log", {});
    if (status != 0)
        fail("iverilog failed on " + bench + ": " + read_text(folder_path + "/iverilog.log"));
    status = run_program({find_program("vvp"), "-n", compiled}, folder_path, folder_path + "/vvp.log", {});
    if (status != 0)
        fail("vvp failed on " + bench + ": " + read_text(folder_path + "/vvp.log"));
    std::vector<std::string> lines;
    std::istringstream in(read_text(folder_path + "/vvp.log"));
    std::string line;
    while (std::getline(in, line))
        if (line.find("$finish called") == std::string::npos && !line.empty())
            lines.push_back(line);
    return lines;
}

}  // namespace

// Q stays low while RESET_B is low, whatever CLK and D do, in the kit's Verilog model, and the
// written cell's ff group says the same: clear is !RESET_B and Q is the state.
TEST(FlopModels, ClearOfTheQOnlyFlopAgainstTheKitsVerilog)
{
    Kit kit = open_kit("ihp-sg13g2");
    TemporaryFolder folder;
    auto lines = simulate(kit, "sg13g2_dfrbpq_2", "tests/cases/verilog/dfrbpq_2_clear.v", "dfrbpq_2_clear", folder);
    ASSERT_EQ(lines.size(), 12u);
    EXPECT_EQ(lines[0], "stored 1");
    EXPECT_EQ(lines[1], "cleared 0");
    std::regex held("while clear clk=[01] d=[01] q=0");
    for (size_t n = 2; n < 10; ++n)
        EXPECT_TRUE(std::regex_match(lines[n], held)) << lines[n];
    EXPECT_EQ(lines[10], "released 0");
    EXPECT_EQ(lines[11], "after release 1");

    CellDescription cell = read_cell("cells/sg13g2_dfrbpq_2.toml");
    ASSERT_TRUE(cell.ff.has_value());
    EXPECT_EQ(cell.ff->clear, "!RESET_B");
    EXPECT_EQ(cell.ff->next_state, "D");
    EXPECT_EQ(cell.pin("Q").function, cell.ff->state);

    std::string library = read_text("liberty/headtail_typ_1p20V_25C.lib");
    std::size_t at = library.find("cell (sg13g2_dfrbpq_2)");
    ASSERT_NE(at, std::string::npos) << "the committed library has no sg13g2_dfrbpq_2";
    std::size_t group = library.find("ff (IQ,IQN) {", at);
    ASSERT_NE(group, std::string::npos);
    std::string ff = library.substr(group, library.find('}', group) - group);
    EXPECT_NE(ff.find("clear : \"!RESET_B\";"), std::string::npos) << ff;
    EXPECT_EQ(ff.find("preset"), std::string::npos) << ff;
}

// With SET_B and RESET_B both low the kit's Verilog model of the scan flop holds Q at 1 and Q_N at 0,
// from either stored bit, and after a release the pin still low decides. The cell description's ff
// group gives the same at every step, through clear_preset_var1 and clear_preset_var2 while both are
// low, and the committed library writes those two as H and L.
TEST(FlopModels, SetAndResetBothLowAgainstTheKitsVerilog)
{
    Kit kit = open_kit("ihp-sg13g2");
    TemporaryFolder folder;
    auto lines = simulate(kit, "sg13g2_sdfbbp_1", "tests/cases/verilog/sdfbbp_1_set_reset.v", "sdfbbp_1_set_reset", folder);
    std::vector<std::string> filtered;
    for (const std::string& line : lines)
        if (line.find("sorry: ifnone") == std::string::npos)
            filtered.push_back(line);
    ASSERT_EQ(filtered.size(), 8u);

    CellDescription cell = read_cell("cells/sg13g2_sdfbbp_1.toml");
    // the Liberty's view of each step: the asynchronous levels, else the stored bit
    auto expected = [&](const std::string& what, int set_b, int reset_b, int stored) {
        int forced = forced_state(cell, {{"SET_B", set_b}, {"RESET_B", reset_b}});
        bool both = set_b == 0 && reset_b == 0;
        int bit = forced >= 0 ? forced : stored;
        return what + " q=" + std::to_string(output_level(cell, "Q", bit, both)) +
               " q_n=" + std::to_string(output_level(cell, "Q_N", bit, both));
    };
    // RESET_B released first: the set still holds the 1
    EXPECT_EQ(filtered[0], expected("stored", 1, 1, 1));
    EXPECT_EQ(filtered[1], expected("both low", 0, 0, 1));
    EXPECT_EQ(filtered[2], expected("RESET_B released", 0, 1, 1));
    EXPECT_EQ(filtered[3], expected("SET_B released", 1, 1, 1));
    // SET_B released first from a stored 0: the clear still holds, so the 0 comes back
    EXPECT_EQ(filtered[4], expected("stored", 1, 1, 0));
    EXPECT_EQ(filtered[5], expected("both low", 0, 0, 0));
    EXPECT_EQ(filtered[6], expected("SET_B released", 1, 0, 0));
    EXPECT_EQ(filtered[7], expected("RESET_B released", 1, 1, 0));
    EXPECT_EQ(filtered[5], "both low q=1 q_n=0");
    EXPECT_EQ(filtered[6], "SET_B released q=0 q_n=1");

    std::string library = read_text("liberty/headtail_typ_1p20V_25C.lib");
    std::size_t at = library.find("cell (sg13g2_sdfbbp_1)");
    ASSERT_NE(at, std::string::npos) << "the committed library has no sg13g2_sdfbbp_1";
    std::size_t group = library.find("ff (IQ,IQN) {", at);
    ASSERT_NE(group, std::string::npos);
    std::string ff = library.substr(group, library.find('}', group) - group);
    EXPECT_NE(ff.find("clear : \"!RESET_B\";"), std::string::npos) << ff;
    EXPECT_NE(ff.find("preset : \"!SET_B\";"), std::string::npos) << ff;
    EXPECT_NE(ff.find("clear_preset_var1 : H;"), std::string::npos) << ff;
    EXPECT_NE(ff.find("clear_preset_var2 : L;"), std::string::npos) << ff;
    EXPECT_NE(ff.find("next_state : \"(SCE&SCD)|(!SCE&D)\";"), std::string::npos) << ff;
}

// A testbench that does not exist, or a module the kit lacks, fails.
TEST(FlopModels, MissingBenchOrModuleFails)
{
    Kit kit = open_kit("ihp-sg13g2");
    TemporaryFolder folder;
    EXPECT_THROW(simulate(kit, "sg13g2_dfrbpq_2", "tests/cases/verilog/no_such_bench.v", "none", folder), Error);
    EXPECT_THROW(kit_module(kit, "sg13g2_nokit_1"), Error);
}
