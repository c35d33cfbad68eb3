#include "characterize/cell.hpp"
#include "kit/error.hpp"
#include "path/path.hpp"
#include "path/views.hpp"
#include "wire/family.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace headtail;

namespace {

// One wired path and its twin
std::vector<Path> path_and_twin()
{
    PathPlan plan;
    plan.launch = plan.capture = {"sg13g2_dfrbp_1"};
    plan.list = {{"sg13g2_buf_4", "metal5", 250}};
    std::vector<WireFamily> families{{"metal5", "Metal5", 0.2, 1, 0.515, 0.08883e-15}};
    std::vector<CellDescription> cells{read_cell("cells/sg13g2_dfrbp_1.toml")};
    return plan_paths(plan, families, cells);
}

}  // namespace

TEST(PathViews, VerilogAndSdcOfAPathAndItsTwin)
{
    std::vector<Path> paths = path_and_twin();
    ASSERT_EQ(paths.size(), 2u);
    EXPECT_EQ(path_verilog("paths", paths),
              "module paths (clk, in_dfrbp_1_buf_4_metal5_250um_dfrbp_1, in_dfrbp_1_buf_4_twin_dfrbp_1);\n"
              "  input clk;\n"
              "  input in_dfrbp_1_buf_4_metal5_250um_dfrbp_1;\n"
              "  input in_dfrbp_1_buf_4_twin_dfrbp_1;\n"
              "  wire q_dfrbp_1_buf_4_metal5_250um_dfrbp_1;\n"
              "  wire w_dfrbp_1_buf_4_metal5_250um_dfrbp_1;\n"
              "  wire q_dfrbp_1_buf_4_twin_dfrbp_1;\n"
              "  wire w_dfrbp_1_buf_4_twin_dfrbp_1;\n"
              "\n"
              "  sg13g2_dfrbp_1 l_dfrbp_1_buf_4_metal5_250um_dfrbp_1 (.CLK(clk), "
              ".D(in_dfrbp_1_buf_4_metal5_250um_dfrbp_1), .RESET_B(1'b1), .Q(q_dfrbp_1_buf_4_metal5_250um_dfrbp_1));\n"
              "  sg13g2_buf_4 d_dfrbp_1_buf_4_metal5_250um_dfrbp_1 (.A(q_dfrbp_1_buf_4_metal5_250um_dfrbp_1), "
              ".X(w_dfrbp_1_buf_4_metal5_250um_dfrbp_1));\n"
              "  sg13g2_dfrbp_1 c_dfrbp_1_buf_4_metal5_250um_dfrbp_1 (.CLK(clk), "
              ".D(w_dfrbp_1_buf_4_metal5_250um_dfrbp_1), .RESET_B(1'b1));\n"
              "\n"
              "  sg13g2_dfrbp_1 l_dfrbp_1_buf_4_twin_dfrbp_1 (.CLK(clk), .D(in_dfrbp_1_buf_4_twin_dfrbp_1), "
              ".RESET_B(1'b1), .Q(q_dfrbp_1_buf_4_twin_dfrbp_1));\n"
              "  sg13g2_buf_4 d_dfrbp_1_buf_4_twin_dfrbp_1 (.A(q_dfrbp_1_buf_4_twin_dfrbp_1), "
              ".X(w_dfrbp_1_buf_4_twin_dfrbp_1));\n"
              "  sg13g2_dfrbp_1 c_dfrbp_1_buf_4_twin_dfrbp_1 (.CLK(clk), .D(w_dfrbp_1_buf_4_twin_dfrbp_1), "
              ".RESET_B(1'b1));\n"
              "endmodule\n");
    EXPECT_EQ(path_sdc(paths, 40e-12, 2e-9, 1e-9),
              "create_clock -name clk -period 2 [get_ports clk]\n"
              "set_clock_transition 0.04 [get_clocks clk]\n"
              "set_input_delay 0 -clock clk [get_ports in_dfrbp_1_buf_4_metal5_250um_dfrbp_1]\n"
              "set_input_delay 0 -clock clk [get_ports in_dfrbp_1_buf_4_twin_dfrbp_1]\n");
}

TEST(PathViews, RefusesBadInput)
{
    std::vector<Path> paths = path_and_twin();
    EXPECT_THROW(path_verilog("paths", {}), Error);
    EXPECT_THROW(path_sdc({}, 40e-12, 2e-9, 1e-9), Error);
    EXPECT_THROW(path_nets({}), Error);
    EXPECT_THROW(path_verilog("paths", {paths[0], paths[1], paths[0]}), Error);
    EXPECT_THROW(path_sdc({paths[1], paths[1]}, 40e-12, 2e-9, 1e-9), Error);
    EXPECT_THROW(path_verilog("path views", paths), Error);

    Path foreign = paths[0];
    foreign.driver = "sg13g2-buf_4";
    EXPECT_THROW(path_verilog("paths", {foreign}), Error);
    foreign = paths[0];
    foreign.capture_pins.tie_high = {"RESET B"};
    EXPECT_THROW(path_verilog("paths", {foreign}), Error);

    // just past each limit
    EXPECT_THROW(path_sdc(paths, 0, 2e-9, 1e-9), Error);
    EXPECT_THROW(path_sdc(paths, 40e-12, 0, 1e-9), Error);
    EXPECT_THROW(path_sdc(paths, 40e-12, -2e-9, 1e-9), Error);
    EXPECT_THROW(path_sdc(paths, 40e-12, 2e-9, 0), Error);
    EXPECT_NO_THROW(path_sdc(paths, 1e-15, 2e-9, 1e-9));
}

TEST(PathViews, TwinHasNoSpefNet)
{
    std::vector<Path> paths = path_and_twin();
    std::vector<WireNet> nets = path_nets(paths);
    ASSERT_EQ(nets.size(), 1u);
    EXPECT_EQ(nets[0].name, "w_dfrbp_1_buf_4_metal5_250um_dfrbp_1");
    EXPECT_EQ(nets[0].receiver.instance, "c_dfrbp_1_buf_4_metal5_250um_dfrbp_1");
    EXPECT_TRUE(path_nets({paths[1]}).empty());
}
