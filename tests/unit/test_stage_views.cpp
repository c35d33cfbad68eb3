#include "kit/error.hpp"
#include "spice/runner.hpp"
#include "stage/stage.hpp"
#include "stage/views.hpp"
#include "wire/family.hpp"
#include "wire/ladder.hpp"
#include "wire/spef.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

using namespace headtail;
namespace fs = std::filesystem;

namespace {

WireFamily family(const std::string& name, double ratio)
{
    WireFamily wire;
    wire.name = name;
    wire.layer = "Metal5";
    wire.ratio = ratio;
    wire.r_per_um = 0.515 * ratio;
    wire.c_per_um = 0.08883e-15 / ratio;
    return wire;
}

Stage stage(const std::string& driver, const WireFamily& wire, double length_um)
{
    Stage out;
    out.driver = driver;
    out.name = driver.substr(std::string("sg13g2_").size()) + "_" + wire.name + "_" +
               std::to_string(static_cast<int>(length_um)) + "um";
    out.wire = ladder_of(wire, length_um);
    out.input_slew = 30e-12;
    return out;
}

std::vector<Stage> four_stages()
{
    WireFamily metal5 = family("metal5", 1), lowcap = family("lowcap", 2.8);
    return {stage("sg13g2_buf_4", metal5, 250), stage("sg13g2_buf_4", lowcap, 1000),
            stage("sg13g2_buf_8", metal5, 1000), stage("sg13g2_buf_8", lowcap, 250)};
}

// Number after "label" on its line of the log; a range "low-high" gives both ends.
std::pair<double, double> reported(const std::string& log, const std::string& label)
{
    size_t at = log.find(label);
    if (at == std::string::npos)
        fail("the log has no " + label);
    std::string text = log.substr(at + label.size(), log.find('\n', at) - at - label.size());
    size_t dash = text.find('-', 1);
    if (dash == std::string::npos)
        return {std::stod(text), std::stod(text)};
    return {std::stod(text.substr(0, dash)), std::stod(text.substr(dash + 1))};
}

// Lowest and highest capacitance of A of sg13g2_buf_4 in the Liberty, in its unit (pF)
std::pair<double, double> receiver_capacitance(const std::string& liberty)
{
    size_t pin = liberty.find("pin (A)", liberty.find("cell (sg13g2_buf_4)"));
    auto value = [&](const std::string& attribute) {
        size_t at = liberty.find(attribute + " : ", pin);
        return std::stod(liberty.substr(at + attribute.size() + 3));
    };
    double rise = value("rise_capacitance"), fall = value("fall_capacitance");
    return {std::min(rise, fall), std::max(rise, fall)};
}

}  // namespace

TEST(StageViews, VerilogConnectsEachStage)
{
    std::string verilog = stage_verilog("stage_views", four_stages());
    EXPECT_EQ(verilog.rfind("module stage_views (in_buf_4_metal5_250um, out_buf_4_metal5_250um, ", 0), 0u);
    EXPECT_NE(verilog.find("  sg13g2_buf_8 d_buf_8_metal5_1000um (.A(in_buf_8_metal5_1000um), "
                           ".X(w_buf_8_metal5_1000um));\n"
                           "  sg13g2_buf_4 r_buf_8_metal5_1000um (.A(w_buf_8_metal5_1000um), "
                           ".X(out_buf_8_metal5_1000um));\n"),
              std::string::npos)
        << verilog;
    EXPECT_EQ(stage_sdc({four_stages()[0]}, 1e-9), "set_input_transition 0.03 [get_ports in_buf_4_metal5_250um]\n");
}

TEST(StageViews, RefusesIllegalAndRepeatedNames)
{
    for (const char* name : {"", "1000um", "buf-8", "buf 8", "w:1"}) {
        std::vector<Stage> stages = four_stages();
        stages[0].name = name;
        EXPECT_THROW(stage_verilog("stage_views", stages), Error) << "'" << name << "'";
    }
    std::vector<Stage> stages = four_stages();
    stages[1].name = stages[0].name;
    EXPECT_THROW(stage_verilog("stage_views", stages), Error);
    EXPECT_THROW(stage_sdc(stages, 1e-9), Error);
    EXPECT_THROW(stage_verilog("stage views", four_stages()), Error);
}

TEST(StageViews, OpenStaReadsTheViews)
{
    std::vector<Stage> stages = four_stages();
    const Stage& probe = stages[2];
    std::string root = fs::current_path().string();
    std::string liberty = root + "/liberty/headtail_typ_1p20V_25C.lib";

    TemporaryFolder folder;
    folder.write("stages.v", stage_verilog("stage_views", stages));
    folder.write("stages.sdc", stage_sdc(stages, 1e-9));
    std::vector<WireNet> nets;
    for (const Stage& stage : stages)
        nets.push_back(stage_net(stage));
    folder.write("stages.spef", spef_text("stage_views", nets));
    std::string script = folder.write("views.tcl", "read_liberty " + liberty + "\n"
                                                   "read_verilog stages.v\n"
                                                   "link_design stage_views\n"
                                                   "read_sdc stages.sdc\n"
                                                   "read_spef stages.spef\n"
                                                   "report_net -digits 8 " + probe.net() + "\n"
                                                   "report_parasitic_annotation -report_unannotated\n"
                                                   "report_checks -unconstrained -fields {input_pins} -digits 4 -from " +
                                                       probe.input_port() + "\n");
    std::string log = (folder.path / "sta.log").string();
    int status = run_program({find_program("sta"), "-no_init", "-no_splash", "-exit", script}, folder.path.string(),
                             log, {});
    std::string text = read_text(log);
    std::cout << text;
    EXPECT_EQ(status, 0);
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        EXPECT_EQ(line.find("Warning"), std::string::npos) << line;
        EXPECT_EQ(line.find("Error"), std::string::npos) << line;
    }

    // The probe net carries the SPEF total plus the receiver pin, in pF
    double wire = probe.wire.capacitance * 1e12;
    auto pin = receiver_capacitance(read_text(liberty));
    auto total = reported(text, "Total capacitance: ");
    EXPECT_NEAR(reported(text, "Wire capacitance: ").first, wire, 1e-6 * wire);
    // sta keeps capacitance as a float (about 6e-9 pF here) and prints 8 digits, so the sum can land
    // one print step off
    EXPECT_NEAR(total.first, wire + pin.first, 2e-8);
    EXPECT_NEAR(total.second, wire + pin.second, 2e-8);

    // Every driver pin annotated; the unannotated ones are the ports and receiver outputs
    for (const Stage& stage : stages)
        EXPECT_EQ(text.find(" " + stage.driver_instance() + "/" + stage.driver_output + "\n"), std::string::npos)
            << stage.name;

    // The wire delays the edge on its way to the receiver pin
    size_t receiver = text.find(probe.receiver_instance() + "/" + probe.receiver_pin + " (sg13g2_buf_4)");
    ASSERT_NE(receiver, std::string::npos);
    double net_delay = std::stod(text.substr(text.rfind('\n', receiver) + 1));
    EXPECT_GT(net_delay, 0);
}
