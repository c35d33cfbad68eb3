// Constraint tables read back from the committed Liberty.
#include "kit/error.hpp"
#include "liberty/cells.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <string>

using namespace headtail;

namespace {

const char* const committed = "liberty/headtail_typ_1p20V_25C.lib";

std::string failure_of(const std::string& path, const std::string& pin, const std::string& type,
                       const std::string& table)
{
    try {
        read_constraint_table(path, "sg13g2_dfrbp_1", pin, "CLK", type, table);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    if (at == std::string::npos)
        fail("no '" + from + "' in the text");
    return text.replace(at, from.size(), to);
}

}  // namespace

// The corners and one inner entry of each table, as the file prints them in ns
TEST(ConstraintTable, SetupOfTheCommittedFlop)
{
    Table2D rise = read_constraint_table(committed, "sg13g2_dfrbp_1", "D", "CLK", "setup_rising", "rise_constraint");
    ASSERT_EQ(rise.index_1.size(), 4u);
    ASSERT_EQ(rise.index_2.size(), 4u);
    EXPECT_DOUBLE_EQ(rise.index_1[1], 0.08e-9);
    EXPECT_DOUBLE_EQ(rise.index_2[3], 0.32e-9);
    EXPECT_DOUBLE_EQ(rise.values(0, 0), 0.123145e-9);
    EXPECT_DOUBLE_EQ(rise.values(1, 2), 0.104645e-9);
    EXPECT_DOUBLE_EQ(rise.values(3, 3), 0.166145e-9);

    Table2D fall = read_constraint_table(committed, "sg13g2_dfrbp_1", "D", "CLK", "setup_rising", "fall_constraint");
    EXPECT_DOUBLE_EQ(fall.values(0, 3), 0.0202148e-9);
    Table2D hold = read_constraint_table(committed, "sg13g2_dfrbp_1", "D", "CLK", "hold_rising", "rise_constraint");
    EXPECT_DOUBLE_EQ(hold.values(0, 0), -0.0407227e-9);

    // midway between the first two rows and columns
    EXPECT_NEAR(rise.interpolate(42.5e-12, 42.5e-12), 0.25e-9 * (0.123145 + 0.0921445 + 0.151145 + 0.120645), 1e-18);
}

TEST(ConstraintTable, MissingOrGarbledTableFails)
{
    EXPECT_NE(failure_of(committed, "Q", "setup_rising", "rise_constraint").find("no timing group"), std::string::npos);
    EXPECT_NE(failure_of(committed, "D", "recovery_rising", "rise_constraint").find("no timing group"),
              std::string::npos);
    EXPECT_NE(failure_of(committed, "X", "setup_rising", "rise_constraint").find("no pin X"), std::string::npos);
    EXPECT_NE(failure_of(committed, "D", "setup_rising", "cell_rise").find("no sg13g2_dfrbp_1 pin D"),
              std::string::npos);

    TemporaryFolder folder;
    std::string text = read_text(committed);
    std::string short_row = folder.write("short.lib", replaced(text, "\"0.123145, 0.0921445, 0.0761445, 0.0581445\"",
                                                               "\"0.123145, 0.0921445, 0.0761445\""));
    EXPECT_NE(failure_of(short_row, "D", "setup_rising", "rise_constraint").find("row 0 does not match index_2"),
              std::string::npos);
    std::string garbled = folder.write("garbled.lib", replaced(text, "\"0.123145, 0.0921445,", "\"0.123145, 0.09x,"));
    EXPECT_NE(failure_of(garbled, "D", "setup_rising", "rise_constraint").find("which is no number"), std::string::npos);
    // every constraint template, so that the flop's own is among them
    std::string swapped_text = text;
    for (size_t at = 0; (at = swapped_text.find("variable_1 : constrained_pin_transition;", at)) != std::string::npos;)
        swapped_text.replace(at, 40, "variable_1 : related_pin_transition;");
    std::string swapped = folder.write("swapped.lib", swapped_text);
    EXPECT_NE(failure_of(swapped, "D", "setup_rising", "rise_constraint").find("does not index"), std::string::npos);
    // cut inside the flop's setup table
    std::string cut = folder.write("cut.lib", text.substr(0, text.find("0.123145, 0.0921445")));
    EXPECT_NE(failure_of(cut, "D", "setup_rising", "rise_constraint").find("not closed"), std::string::npos);
}
