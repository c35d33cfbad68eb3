#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "kit/lef.hpp"
#include "kit/spice_ports.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace headtail;

namespace {

std::string joined(const std::vector<std::string>& words)
{
    std::string text;
    for (const std::string& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

template <typename Call>
std::string failure_of(Call call)
{
    try {
        call();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error was raised";
    return "";
}

const std::string cells_spice =
    "* small stdcell netlist\n"
    ".subckt sg13g2_inv_1 Y A VDD VSS\n"
    "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n"
    ".ends\n"
    ".SUBCKT sg13g2_nand2_1 Y A\n"
    "+ B VDD VSS m=1\n"
    "XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n\n"
    ".ENDS\n";

const std::string cells_lef =
    "MACRO sg13g2_inv_1\n"
    "  CLASS CORE ;\n"
    "  SIZE 0.96 BY ;\n"
    "END sg13g2_inv_1\n";

const std::string tech_lef =
    "LAYER Metal2\n"
    "  TYPE ROUTING ;\n"
    "  WIDTH 0.20 ;\n"
    "  RESISTANCE RPERSQ 0.103 ;\n"
    "  CAPACITANCE CPERSQDIST 1.81E-05 ;\n"
    "END Metal2\n";

}  // namespace

TEST(SubcktPorts, OrderFromSmallNetlist)
{
    EXPECT_EQ(joined(parse_subckt_ports(cells_spice, "cells.spice", "sg13g2_inv_1")), "Y A VDD VSS");
    EXPECT_EQ(joined(parse_subckt_ports(cells_spice, "cells.spice", "sg13g2_nand2_1")), "Y A B VDD VSS");
}

TEST(SubcktPorts, MissingCellNamesFile)
{
    std::string message = failure_of([] { parse_subckt_ports(cells_spice, "cells.spice", "sg13g2_buf_4"); });
    EXPECT_NE(message.find("cells.spice"), std::string::npos) << message;
    EXPECT_NE(message.find("sg13g2_buf_4"), std::string::npos) << message;
}

TEST(SubcktPorts, KitBuffer)
{
    Kit kit = open_kit("ihp-sg13g2");
    EXPECT_EQ(joined(read_subckt_ports(kit.stdcell_spice(), "sg13g2_buf_4")), "X A VDD VSS");
}

TEST(CellSize, KitBuffer)
{
    Kit kit = open_kit("ihp-sg13g2");
    CellSize size = read_cell_size(kit.stdcell_lef(), "sg13g2_buf_4");
    EXPECT_DOUBLE_EQ(size.width_um, 3.84);
    EXPECT_DOUBLE_EQ(size.height_um, 3.78);
}

TEST(CellSize, GarbledSizeNamesLine)
{
    std::string message = failure_of([] { parse_cell_size(cells_lef, "cells.lef", "sg13g2_inv_1"); });
    EXPECT_NE(message.find("cells.lef:3:"), std::string::npos) << message;
}

TEST(CellSize, MissingMacro)
{
    std::string message = failure_of([] { parse_cell_size(cells_lef, "cells.lef", "sg13g2_buf_4"); });
    EXPECT_NE(message.find("cells.lef"), std::string::npos) << message;
}

TEST(RoutingLayer, KitMetal5)
{
    Kit kit = open_kit("ihp-sg13g2");
    RoutingLayer layer = read_routing_layer(kit.tech_lef(), "Metal5");
    EXPECT_EQ(layer.name, "Metal5");
    EXPECT_DOUBLE_EQ(layer.width_um, 0.20);
    EXPECT_DOUBLE_EQ(layer.rpersq_ohm, 0.103);
    EXPECT_DOUBLE_EQ(layer.cpersqdist_pf, 7.13e-6);
    EXPECT_DOUBLE_EQ(layer.edge_pf_per_um, 4.37e-5);
}

TEST(RoutingLayer, MissingEdgeCapacitance)
{
    std::string message = failure_of([] { parse_routing_layer(tech_lef, "tech.lef", "Metal2"); });
    EXPECT_NE(message.find("tech.lef"), std::string::npos) << message;
    EXPECT_NE(message.find("EDGECAPACITANCE"), std::string::npos) << message;
}
