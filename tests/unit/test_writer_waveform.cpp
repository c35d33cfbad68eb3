// The input edge in the Liberty: the normalized_driver_waveform group, the pins that refer to it,
// refusals, and OpenSTA and Yosys reading it without a warning.
#include "characterize/cell.hpp"
#include "characterize/driver_shape.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"
#include "liberty/mapping.hpp"
#include "liberty/writer.hpp"
#include "spice/runner.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <iostream>
#include <string>
#include <vector>

using namespace headtail;

namespace {

const std::vector<double> slews{20e-12, 80e-12};
const std::vector<double> loads{2e-15, 8e-15};

const LibertyHeader& header()
{
    static const LibertyHeader typical =
        read_liberty_header(open_kit("ihp-sg13g2").stdcell_liberty("typ_1p20V_25C"));
    return typical;
}

Table2D filled(double value)
{
    Table2D table(slews, loads);
    table.values.setConstant(value);
    return table;
}

// sg13g2_buf_4 on a 2 x 2 grid, characterised with a shaped input
CellModel buffer()
{
    CellModel cell;
    cell.description = read_cell("cells/sg13g2_buf_4.toml");
    cell.area_um2 = 10;
    cell.leakage = {{"!A", 1e-9}};
    ArcModel arc;
    arc.arc = cell.description.arcs.at(0);
    arc.tables = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    arc.cell_rise = arc.cell_fall = filled(40e-12);
    arc.rise_transition = arc.fall_transition = filled(30e-12);
    arc.rise_power = arc.fall_power = filled(1e-15);
    arc.shaped_input = true;
    cell.arcs = {arc};
    InputPinModel input;
    input.capacitance_rise = input.capacitance_fall = 2e-15;
    cell.inputs["A"] = input;
    return cell;
}

// A shape with a slow tail, 20% at 0.5 and 80% at 1.5
EdgeShape tailed()
{
    return {{0, 0.2, 0.5, 0.8, 0.95, 1}, {0, 0.5, 0.9, 1.5, 2.4, 4}, "a hand shape"};
}

std::string written(const std::vector<CellModel>& cells, const Table2D& waveform)
{
    LibraryInfo info{"headtail_typ_1p20V_25C", "unit test", "test", waveform};
    return liberty_text(info, header(), cells);
}

std::string refusal(const std::vector<CellModel>& cells, const Table2D& waveform)
{
    try {
        written(cells, waveform);
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "the library was written";
    return "";
}

// Runs a program on a written library in a folder and returns its log
std::string log_of(const std::vector<std::string>& arguments, const TemporaryFolder& folder, int& status)
{
    std::string log = (folder.path / "tool.log").string();
    status = run_program(arguments, folder.path.string(), log, {{"TMPDIR", "/tmp"}, {"TERM", "xterm"}});
    return read_text(log);
}

}  // namespace

TEST(WriterWaveform, GroupAndPins)
{
    Table2D waveform = stretched_shape(tailed(), slews, header());
    std::string text = written({buffer()}, waveform);
    std::cout << text.substr(text.find("  lu_table_template (driver_waveform"), 600);
    for (const char* line : {"  lu_table_template (driver_waveform_2x6) {\n    variable_1 : input_net_transition;\n"
                             "    variable_2 : normalized_voltage;\n    index_1 (\"0.02, 0.08\");\n"
                             "    index_2 (\"0, 0.2, 0.5, 0.8, 0.95, 1\");\n  }\n",
                             "  normalized_driver_waveform (driver_waveform_2x6) {\n"
                             "    driver_waveform_name : \"input_edge\";\n",
                             "      \"0, 0.01, 0.018, 0.03, 0.048, 0.08\", \\\n",
                             "      \"0, 0.04, 0.072, 0.12, 0.192, 0.32\" \\\n",
                             "      driver_waveform_rise : \"input_edge\";\n"
                             "      driver_waveform_fall : \"input_edge\";\n"})
        EXPECT_NE(text.find(line), std::string::npos) << line;

    // a ramp-characterised library has neither
    CellModel ramp = buffer();
    ramp.arcs[0].shaped_input = false;
    std::string plain = written({ramp}, Table2D());
    EXPECT_EQ(plain.find("driver_waveform"), std::string::npos);
}

TEST(WriterWaveform, Refusals)
{
    EXPECT_NE(refusal({buffer()}, Table2D()).find("has no driver waveform"), std::string::npos);

    CellModel mixed = buffer();
    ArcModel second = mixed.arcs[0];
    second.shaped_input = false;
    mixed.arcs.push_back(second);
    EXPECT_NE(refusal({mixed}, stretched_shape(tailed(), slews, header())).find("some arcs"), std::string::npos);

    Table2D broken = stretched_shape(tailed(), slews, header());
    broken.values.resize(1, 6);
    EXPECT_THROW(written({buffer()}, broken), Error);
}

TEST(WriterWaveform, OpenStaAndYosysReadItWithoutAWarning)
{
    TemporaryFolder folder;
    std::string library = folder.write("shaped.lib", written({buffer()}, stretched_shape(tailed(), slews, header())));
    std::string script = folder.write("read.tcl", "read_liberty " + library + "\nputs \"read done\"\n");

    int status = 0;
    std::string sta = log_of({find_program("sta"), "-no_init", "-no_splash", "-exit", script}, folder, status);
    std::cout << sta;
    EXPECT_EQ(status, 0);
    EXPECT_NE(sta.find("read done"), std::string::npos);
    EXPECT_EQ(sta.find("Warning"), std::string::npos);
    EXPECT_EQ(sta.find("Error"), std::string::npos);

    std::string yosys = log_of({find_program("yosys"), "-p", "read_liberty -lib " + library}, folder, status);
    YosysLog log = parse_yosys_log(yosys, "yosys read_liberty");
    EXPECT_EQ(status, 0);
    EXPECT_TRUE(log.errors.empty());
    EXPECT_EQ(log.warnings, 0);
    EXPECT_TRUE(log.finished);

    // a waveform row that OpenSTA refuses is seen
    std::string text = read_text(library);
    text.replace(text.find("\"0, 0.01, 0.018"), 4, "\"");
    std::string bad = folder.write("bad.lib", text);
    std::string bad_script = folder.write("bad.tcl", "read_liberty " + bad + "\n");
    std::string refused = log_of({find_program("sta"), "-no_init", "-no_splash", "-exit", bad_script}, folder, status);
    EXPECT_NE(refused.find("Warning"), std::string::npos) << refused;
}
