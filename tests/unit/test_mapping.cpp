#include "kit/error.hpp"
#include "liberty/mapping.hpp"
#include "spice/runner.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <functional>
#include <set>
#include <string>

using namespace headtail;
namespace fs = std::filesystem;

namespace {

const std::set<std::string> library = {"sg13g2_buf_4", "sg13g2_dfrbp_1"};
const char* committed = "liberty/headtail_typ_1p20V_25C.lib";
const char* test_liberty = "tests/cases/yosys/mapping_test.lib";
const char* buffer_liberty = "tests/cases/yosys/buffer_only_test.lib";
const char* shift_register = "tests/cases/yosys/shift_register.v";
const char* xor_register = "tests/cases/yosys/xor_register.v";

// One module "top" with the given cells and ports, as write_json lays it out.
std::string netlist(const std::string& cells, const std::string& ports = "\"y\": {\"direction\": \"output\", \"bits\": [3]}")
{
    return "{\"creator\": \"test\", \"modules\": {\"top\": {\"attributes\": {}, \"ports\": {" + ports +
           "}, \"cells\": {" + cells + "}, \"netnames\": {}}}}";
}

std::string cell(const std::string& name, const std::string& type, const std::string& a = "2")
{
    return "\"" + name + "\": {\"type\": \"" + type + "\", \"connections\": {\"A\": [" + a + "], \"X\": [3]}}";
}

std::string message_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

MappingRun run_of(const std::string& liberty, const std::string& design, const std::string& top,
                  const TemporaryFolder& work)
{
    MappingRun run;
    run.liberty = liberty;
    run.design = design;
    run.top = top;
    run.work = (work.path / "map").string();
    return run;
}

}  // namespace

// Liberty cell names

TEST(LibertyCells, CommittedLibraryHasTheBuffersAndTheFlops)
{
    auto names = read_liberty_cell_names(committed);
    EXPECT_EQ(names, (std::vector<std::string>{"sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_dfrbp_1", "sg13g2_dfrbpq_2",
                                               "sg13g2_sdfbbp_1"}));
}

TEST(LibertyCells, BufferLibraryHasNoFlop)
{
    auto names = read_liberty_cell_names(buffer_liberty);
    EXPECT_EQ(names, (std::vector<std::string>{"sg13g2_buf_4"}));
}

TEST(LibertyCells, TestLibraryHasBufferAndFlop)
{
    auto names = read_liberty_cell_names(test_liberty);
    EXPECT_EQ(names, (std::vector<std::string>{"sg13g2_buf_4", "sg13g2_dfrbp_1"}));
}

TEST(LibertyCells, QuotedNamesAndCommentsAndNestedGroups)
{
    auto names = liberty_cell_names("/* cell (in_comment) { } */\n"
                                    "library (lib) {\n"
                                    "  time_unit : \"1ns\";\n"
                                    "  cell (\"a_cell\") {\n"
                                    "    pin (A) { direction : input; cell_rise (t) { values (\"1, 2\", \\\n \"3, 4\"); } }\n"
                                    "    ff (IQ,IQN) { clocked_on : \"CLK\"; next_state : \"{D}\"; }\n"
                                    "  }\n"
                                    "  cell (b_cell) { area : 1; }\n"
                                    "}\n",
                                    "lib");
    EXPECT_EQ(names, (std::vector<std::string>{"a_cell", "b_cell"}));
}

TEST(LibertyCells, GarbledLibrariesFail)
{
    struct Case {
        const char* text;
        const char* says;
    };
    for (const Case& c : {
             Case{"", "no library group"},
             Case{"library (x) {\n  cell (a) { area : 1; }\n", "not closed"},
             Case{"library (x) {\n  cell (a) { area : 1; }\n}\n}\n", "outside the library"},
             Case{"library (x) {\n  cell (a) { area : 1; }\n}\nlibrary (y) { cell (b) { } }\n", "second library"},
             Case{"library (x) {\n  time_unit : \"1ns\";\n}\n", "no cell"},
             Case{"library (x) {\n  cell (a) { }\n  cell (a) { }\n}\n", "defined twice"},
             Case{"library (x) {\n  cell a { }\n}\n", "expected cell (NAME) {"},
             Case{"library (x) {\n  cell (a) { area : 1; }\n} /* open\n", "comment is not closed"},
             Case{"library (x) {\n  cell (a) { function : \"A; }\n}\n", "string is not closed"},
         }) {
        std::string message = message_of([&] { liberty_cell_names(c.text, "garbled.lib"); });
        EXPECT_TRUE(contains(message, c.says)) << c.text << " -> " << message;
        EXPECT_TRUE(contains(message, "garbled.lib")) << message;
    }
}

TEST(LibertyCells, MissingFileFails)
{
    EXPECT_THROW(read_liberty_cell_names("tests/cases/yosys/nokit.lib"), Error);
}

// the netlist check

TEST(NetlistCheck, OneLibraryCellPasses)
{
    auto summary = summarize_netlist(netlist(cell("u1", "sg13g2_buf_4")), "top", library, "one.json");
    EXPECT_EQ(summary.total(), 1);
    EXPECT_EQ(summary.library_cells.at("sg13g2_buf_4"), 1);
    EXPECT_TRUE(summary.other_cells.empty());
    EXPECT_NO_THROW(check_netlist(summary, "top", "lib.lib"));
}

TEST(NetlistCheck, ForeignCellFailsInEitherOrder)
{
    for (const std::string& cells : {cell("u1", "sg13g2_buf_4") + "," + cell("u2", "sg13g2_inv_1"),
                                     cell("u1", "sg13g2_inv_1") + "," + cell("u2", "sg13g2_buf_4")}) {
        auto summary = summarize_netlist(netlist(cells), "top", library, "foreign.json");
        EXPECT_EQ(summary.library_cells.at("sg13g2_buf_4"), 1);
        EXPECT_EQ(summary.other_cells.at("sg13g2_inv_1"), 1);
        std::string message = message_of([&] { check_netlist(summary, "top", "lib.lib"); });
        EXPECT_TRUE(contains(message, "sg13g2_inv_1 1")) << message;
        EXPECT_TRUE(contains(message, "lib.lib")) << message;
        EXPECT_FALSE(contains(message, "sg13g2_buf_4")) << message;
    }
}

TEST(NetlistCheck, YosysCellFailsEvenWhenTheLibraryNamesIt)
{
    std::set<std::string> odd = library;
    odd.insert("$_DFF_PN0_");
    auto summary = summarize_netlist(netlist(cell("u1", "$_DFF_PN0_")), "top", odd, "generic.json");
    EXPECT_EQ(summary.other_cells.at("$_DFF_PN0_"), 1);
    std::string message = message_of([&] { check_netlist(summary, "top", "lib.lib"); });
    EXPECT_TRUE(contains(message, "$_DFF_PN0_ 1 (flop on the rising edge of C, cleared to 0 at once while R is low)"))
        << message;
}

TEST(NetlistCheck, EmptyModuleFails)
{
    auto summary = summarize_netlist(netlist("", "\"y\": {\"direction\": \"output\", \"bits\": [2]}"), "top", library,
                                     "empty.json");
    EXPECT_EQ(summary.total(), 0);
    std::string message = message_of([&] { check_netlist(summary, "top", "lib.lib"); });
    EXPECT_TRUE(contains(message, "no cells at all")) << message;
}

TEST(NetlistCheck, ConstantsFail)
{
    auto on_pin = summarize_netlist(netlist(cell("u1", "sg13g2_buf_4", "\"0\"")), "top", library, "pin.json");
    ASSERT_EQ(on_pin.constants.size(), 1u);
    EXPECT_EQ(on_pin.constants[0], "top.u1/A");
    EXPECT_THROW(check_netlist(on_pin, "top", "lib.lib"), Error);

    auto on_port = summarize_netlist(
        netlist(cell("u1", "sg13g2_buf_4"), "\"y\": {\"direction\": \"output\", \"bits\": [3]}, "
                                            "\"z\": {\"direction\": \"output\", \"bits\": [\"1\"]}"),
        "top", library, "port.json");
    ASSERT_EQ(on_port.constants.size(), 1u);
    EXPECT_EQ(on_port.constants[0], "top.z");
    std::string message = message_of([&] { check_netlist(on_port, "top", "lib.lib"); });
    EXPECT_TRUE(contains(message, "tie cells")) << message;
}

TEST(NetlistCheck, BlackboxModulesAreSkipped)
{
    std::string json = "{\"modules\": {"
                       "\"sg13g2_buf_4\": {\"attributes\": {\"blackbox\": \"00000000000000000000000000000001\"}, "
                       "\"ports\": {}, \"cells\": {}},"
                       "\"top\": {\"attributes\": {}, \"ports\": {}, \"cells\": {" +
                       cell("u1", "sg13g2_buf_4") + "}}}}";
    auto summary = summarize_netlist(json, "top", library, "blackbox.json");
    EXPECT_EQ(summary.total(), 1);
}

TEST(NetlistCheck, GarbledNetlistsFail)
{
    for (const std::string& json : {
             std::string("{\"modules\": {\"top\": {\"cells\": {"),
             std::string("[]"),
             std::string("{\"creator\": \"test\"}"),
             std::string("{\"modules\": []}"),
             std::string("{\"modules\": {\"other\": {\"ports\": {}, \"cells\": {}}}}"),
             std::string("{\"modules\": {\"top\": {\"ports\": {}}}}"),
             std::string("{\"modules\": {\"top\": {\"ports\": {}, \"cells\": {\"u1\": {\"connections\": {}}}}}}"),
             std::string("{\"modules\": {\"top\": {\"ports\": {}, \"cells\": {\"u1\": {\"type\": \"sg13g2_buf_4\"}}}}}"),
             std::string("{\"modules\": {\"top\": {\"ports\": {}, \"cells\": {\"u1\": {\"type\": \"sg13g2_buf_4\", "
                         "\"connections\": {\"A\": [2.5]}}}}}}"),
             std::string("{\"modules\": {\"top\": {\"ports\": {\"y\": {\"bits\": [2]}}, \"cells\": {}}}}"),
         }) {
        std::string message = message_of([&] { summarize_netlist(json, "top", library, "garbled.json"); });
        EXPECT_TRUE(contains(message, "garbled.json")) << json << " -> " << message;
    }
}

TEST(NetlistCheck, YosysCellNames)
{
    EXPECT_EQ(describe_yosys_cell("$_DFF_P_"), "flop on the rising edge of C");
    EXPECT_EQ(describe_yosys_cell("$_DFF_NP1_"), "flop on the falling edge of C, set to 1 at once while R is high");
    EXPECT_EQ(describe_yosys_cell("$_DFFE_PN0N_"),
              "flop on the rising edge of C, cleared to 0 at once while R is low, loading while E is low");
    EXPECT_EQ(describe_yosys_cell("$_DFFSR_PNP_"),
              "flop on the rising edge of C, set at once while S is low and cleared at once while R is high");
    EXPECT_EQ(describe_yosys_cell("$_SDFF_PP0_"), "flop on the rising edge of C, cleared to 0 on the edge while R is high");
    EXPECT_EQ(describe_yosys_cell("$_DLATCH_N_"), "latch open while E is low");
    EXPECT_EQ(describe_yosys_cell("$_XOR_"), "");
    EXPECT_EQ(describe_yosys_cell("$_DFF_QN0_"), "");
    EXPECT_EQ(describe_yosys_cell("sg13g2_dfrbp_1"), "");
}

// the Yosys log

TEST(YosysLog, ReadsVersionErrorsAndWarnings)
{
    auto log = parse_yosys_log(" Yosys 0.69+post (git sha1 v0.69)\n"
                               "Warning: ABC: Merged scl conversion failed, using liberty format\n"
                               "ABC: Warning: Templates are not defined.\n"
                               "ABC: Error: Current library is not available.\n"
                               "ERROR: ABC script did not complete successfully\n",
                               "yosys.log");
    EXPECT_EQ(log.version, "Yosys 0.69+post (git sha1 v0.69)");
    EXPECT_EQ(log.warnings, 1);
    ASSERT_EQ(log.errors.size(), 2u);
    EXPECT_EQ(log.errors[0], "ABC: Error: Current library is not available.");
    EXPECT_FALSE(log.finished);
}

TEST(YosysLog, FinishedLog)
{
    auto log = parse_yosys_log(" Yosys 0.69+post (git sha1 v0.69)\nEnd of script. Logfile hash: 0\n", "yosys.log");
    EXPECT_TRUE(log.errors.empty());
    EXPECT_TRUE(log.finished);
}

TEST(YosysLog, EmptyOrForeignLogFails)
{
    EXPECT_THROW(parse_yosys_log("", "yosys.log"), Error);
    EXPECT_THROW(parse_yosys_log("End of script.\n", "yosys.log"), Error);
}

// whole runs of Yosys; a missing yosys fails them

TEST(MappingRun, ShiftRegisterMapsToTestLibrary)
{
    ASSERT_NO_THROW(find_program("yosys"));
    TemporaryFolder work;
    MappingResult result = run_mapping(run_of(test_liberty, shift_register, "shift_register", work));
    ASSERT_EQ(result.cells.size(), 1u);
    EXPECT_EQ(result.cells.at("sg13g2_dfrbp_1"), 4);
    EXPECT_TRUE(contains(result.version, "Yosys ")) << result.version;
    EXPECT_TRUE(contains(result.summary, "4 sg13g2_dfrbp_1")) << result.summary;
    EXPECT_TRUE(fs::is_regular_file(result.log));
}

TEST(MappingRun, ShiftRegisterFailsOnBufferLibraryNamingTheFlop)
{
    ASSERT_NO_THROW(find_program("yosys"));
    TemporaryFolder work;
    MappingRun run = run_of(buffer_liberty, shift_register, "shift_register", work);

    // a passing netlist left by an earlier run must not be read
    fs::create_directories(run.work);
    write_atomically(run.work + "/mapped.json", netlist(cell("u1", "sg13g2_buf_4")));

    std::string message = message_of([&] { run_mapping(run); });
    EXPECT_TRUE(contains(message, buffer_liberty)) << message;
    EXPECT_TRUE(contains(message, "$_DFF_PN0_ 4 (flop on the rising edge of C, cleared to 0 at once while R is low)"))
        << message;
    EXPECT_TRUE(contains(message, "ERROR")) << message;
}

TEST(MappingRun, XorFailsOnCommittedLibrary)
{
    ASSERT_NO_THROW(find_program("yosys"));
    TemporaryFolder work;
    std::string message = message_of([&] { run_mapping(run_of(committed, xor_register, "xor_register", work)); });
    EXPECT_TRUE(contains(message, committed)) << message;
    EXPECT_TRUE(contains(message, "$_XOR_ 1")) << message;
}

TEST(MappingRun, XorFailsOnTestLibraryAfterTheFlopMaps)
{
    ASSERT_NO_THROW(find_program("yosys"));
    TemporaryFolder work;
    std::string message = message_of([&] { run_mapping(run_of(test_liberty, xor_register, "xor_register", work)); });
    EXPECT_TRUE(contains(message, test_liberty)) << message;
    EXPECT_TRUE(contains(message, "after dfflibmap: $_XOR_ 1")) << message;
    EXPECT_FALSE(contains(message, "$_DFF_PN0_")) << message;
}

TEST(MappingRun, DesignWithoutCellsFails)
{
    ASSERT_NO_THROW(find_program("yosys"));
    TemporaryFolder work;
    std::string design = work.write("wire_only.v", "module wire_only (input wire a, output wire y);\n"
                                                   "    assign y = a;\n"
                                                   "endmodule\n");
    std::string message = message_of([&] { run_mapping(run_of(test_liberty, design, "wire_only", work)); });
    EXPECT_TRUE(contains(message, "no cells at all")) << message;
}

TEST(MappingRun, MissingInputsFail)
{
    TemporaryFolder work;
    std::string message =
        message_of([&] { run_mapping(run_of("tests/cases/yosys/nokit.lib", shift_register, "shift_register", work)); });
    EXPECT_TRUE(contains(message, "no such Liberty file")) << message;
    message = message_of([&] { run_mapping(run_of(test_liberty, "tests/cases/yosys/none.v", "shift_register", work)); });
    EXPECT_TRUE(contains(message, "no such design file")) << message;

    MappingRun run = run_of(test_liberty, shift_register, "shift_register", work);
    run.script = "yosys/none.ys";
    message = message_of([&] { run_mapping(run); });
    EXPECT_TRUE(contains(message, "yosys/none.ys")) << message;
}

TEST(MappingRun, TopThatIsNotAnIdentifierFails)
{
    TemporaryFolder work;
    std::string message =
        message_of([&] { run_mapping(run_of(test_liberty, shift_register, "shift_register; exec", work)); });
    EXPECT_TRUE(contains(message, "not a plain Verilog identifier")) << message;
}
