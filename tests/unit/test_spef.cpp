#include "kit/error.hpp"
#include "wire/family.hpp"
#include "wire/ladder.hpp"
#include "wire/spef.hpp"

#include <gtest/gtest.h>

#include <numeric>
#include <sstream>
#include <string>
#include <vector>

using namespace headtail;

namespace {

struct SpefNet {
    std::string name;
    double total = 0;
    std::vector<std::string> connections;
    std::vector<std::string> cap_nodes;
    std::vector<double> caps;
    std::vector<std::pair<std::string, std::string>> res_nodes;
    std::vector<double> res;
};

std::vector<SpefNet> read_nets(const std::string& text)
{
    std::vector<SpefNet> nets;
    std::istringstream in(text);
    std::string line, section;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first;
        if (!(words >> first))
            continue;
        if (first == "*D_NET") {
            nets.emplace_back();
            words >> nets.back().name >> nets.back().total;
        } else if (first[0] == '*') {
            section = first;
            if (first == "*I")
                nets.back().connections.push_back(line);
        } else if (section == "*CAP") {
            std::string node;
            double value = 0;
            words >> node >> value;
            nets.back().cap_nodes.push_back(node);
            nets.back().caps.push_back(value);
        } else if (section == "*RES") {
            std::string from, to;
            double value = 0;
            words >> from >> to >> value;
            nets.back().res_nodes.emplace_back(from, to);
            nets.back().res.push_back(value);
        }
    }
    return nets;
}

WireNet metal5_net(const std::string& name, double length_um)
{
    WireFamily metal5;
    metal5.name = "metal5";
    metal5.layer = "Metal5";
    metal5.r_per_um = 0.515;
    metal5.c_per_um = 0.08883e-15;
    return {"w_" + name, {"d_" + name, "X"}, {"r_" + name, "A"}, ladder_of(metal5, length_um)};
}

double sum(const std::vector<double>& values)
{
    return std::accumulate(values.begin(), values.end(), 0.0);
}

}  // namespace

TEST(Spef, LadderKeepsTheWireTotals)
{
    std::string text = spef_text("stage_views", {metal5_net("buf_8_metal5_1000um", 1000)});
    for (const char* line : {"*SPEF \"IEEE 1481-1998\"\n", "*DIVIDER /\n", "*DELIMITER :\n", "*T_UNIT 1 NS\n",
                             "*C_UNIT 1 FF\n", "*R_UNIT 1 OHM\n", "*L_UNIT 1 HENRY\n"})
        EXPECT_NE(text.find(line), std::string::npos) << line;

    std::vector<SpefNet> nets = read_nets(text);
    ASSERT_EQ(nets.size(), 1u);
    const SpefNet& net = nets[0];
    EXPECT_EQ(net.name, "w_buf_8_metal5_1000um");
    EXPECT_EQ(net.connections, (std::vector<std::string>{"*I d_buf_8_metal5_1000um:X O",
                                                         "*I r_buf_8_metal5_1000um:A I"}));

    // 0.08883 fF/um and 0.515 ohm/um over 1000 um
    double femtofarads = 88.83, ohms = 515;
    EXPECT_NEAR(net.total, femtofarads, 1e-6 * femtofarads);
    EXPECT_NEAR(sum(net.caps), femtofarads, 1e-6 * femtofarads);
    EXPECT_NEAR(sum(net.res), ohms, 1e-6 * ohms);

    // Pi segments
    ASSERT_EQ(net.caps.size(), 51u);
    ASSERT_EQ(net.res.size(), 50u);
    EXPECT_EQ(net.cap_nodes.front(), "d_buf_8_metal5_1000um:X");
    EXPECT_EQ(net.cap_nodes[1], "w_buf_8_metal5_1000um:1");
    EXPECT_EQ(net.cap_nodes[49], "w_buf_8_metal5_1000um:49");
    EXPECT_EQ(net.cap_nodes.back(), "r_buf_8_metal5_1000um:A");
    EXPECT_NEAR(net.caps.front(), net.caps[1] / 2, 1e-9);
    EXPECT_NEAR(net.caps.back(), net.caps[1] / 2, 1e-9);
    for (size_t k = 0; k < net.res_nodes.size(); ++k) {
        EXPECT_EQ(net.res_nodes[k].first, net.cap_nodes[k]) << "resistor " << k + 1;
        EXPECT_EQ(net.res_nodes[k].second, net.cap_nodes[k + 1]) << "resistor " << k + 1;
    }
}

TEST(Spef, RefusesEmptyWiresAndRepeatedNames)
{
    WireNet empty = metal5_net("empty", 250);
    empty.ladder.length_um = 0;
    empty.ladder.resistance = 0;
    empty.ladder.capacitance = 0;
    EXPECT_THROW(spef_text("stage_views", {empty}), Error);

    WireNet no_segments = metal5_net("no_segments", 250);
    no_segments.ladder.segments = 0;
    EXPECT_THROW(spef_text("stage_views", {no_segments}), Error);

    EXPECT_THROW(spef_text("stage_views", {metal5_net("twice", 250), metal5_net("twice", 1000)}), Error);
    EXPECT_THROW(spef_text("stage_views", {}), Error);
}

TEST(Spef, RefusesNetWithoutNameOrPin)
{
    WireNet unnamed = metal5_net("unnamed", 250);
    unnamed.name.clear();
    EXPECT_THROW(spef_text("stage_views", {unnamed}), Error);

    WireNet no_receiver_pin = metal5_net("no_receiver_pin", 250);
    no_receiver_pin.receiver.pin.clear();
    EXPECT_THROW(spef_text("stage_views", {no_receiver_pin}), Error);

    WireNet no_driver = metal5_net("no_driver", 250);
    no_driver.driver.instance.clear();
    EXPECT_THROW(spef_text("stage_views", {no_driver}), Error);
}
