#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <optional>
#include <regex>
#include <string>

using namespace headtail;

namespace {

const std::string small_path = "tests/cases/liberty/small_header.lib";

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    size_t position = text.find(from);
    EXPECT_NE(position, std::string::npos) << "case text lacks '" << from << "'";
    if (position != std::string::npos)
        text.replace(position, from.size(), to);
    return text;
}

std::string failure_of(const std::string& text)
{
    try {
        parse_liberty_header(text, small_path);
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "the header was accepted";
    return "";
}

// Puts the variable back when the test ends, even on failure.
class SavedVariable {
public:
    explicit SavedVariable(const char* name) : name_(name)
    {
        if (const char* value = std::getenv(name))
            value_ = value;
    }
    ~SavedVariable()
    {
        if (value_)
            setenv(name_, value_->c_str(), 1);
        else
            unsetenv(name_);
    }

private:
    const char* name_;
    std::optional<std::string> value_;
};

}  // namespace

TEST(LibertyHeader, KitTypicalCorner)
{
    Kit kit = open_kit("ihp-sg13g2");
    std::string path = kit.stdcell_liberty("typ_1p20V_25C");
    LibertyHeader header = parse_liberty_header(read_text(path), path);

    EXPECT_EQ(header.library_name, "sg13g2_stdcell_typ_1p20V_25C");
    EXPECT_DOUBLE_EQ(header.delay_threshold_rise(), 0.5);
    EXPECT_DOUBLE_EQ(header.delay_threshold_fall(), 0.5);
    EXPECT_DOUBLE_EQ(header.output_threshold_rise(), 0.5);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall(), 0.5);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise(), 0.2);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall(), 0.2);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise(), 0.8);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall(), 0.8);
    EXPECT_DOUBLE_EQ(header.slew_derate(), 1);

    EXPECT_DOUBLE_EQ(header.time_scale(), 1e-9);
    EXPECT_DOUBLE_EQ(header.capacitance_scale(), 1e-12);
    EXPECT_DOUBLE_EQ(header.voltage_scale(), 1);
    EXPECT_DOUBLE_EQ(header.current_scale(), 1e-6);
    EXPECT_DOUBLE_EQ(header.power_scale(), 1e-12);
    EXPECT_DOUBLE_EQ(header.resistance_scale(), 1e3);

    EXPECT_DOUBLE_EQ(header.conditions.process, 1);
    EXPECT_DOUBLE_EQ(header.conditions.temperature, 25);
    EXPECT_DOUBLE_EQ(header.conditions.voltage, 1.2);
}

TEST(LibertyHeader, SmallCaseReads)
{
    LibertyHeader header = read_liberty_header(small_path);
    EXPECT_EQ(header.library_name, "small");
    EXPECT_EQ(header.conditions.name, "small");
    EXPECT_EQ(header.lines.at("nom_temperature"), 12);
}

TEST(LibertyHeader, GarbledLineNamesFileAndLine)
{
    std::string text = read_text(small_path);

    std::string message = failure_of(replaced(text, "  nom_temperature : 25;", "  nom_temperature 25;"));
    EXPECT_NE(message.find(small_path + ":12:"), std::string::npos) << message;

    message = failure_of(replaced(text, "  time_unit : \"1ns\";", "  time_unit : \"1pf\";"));
    EXPECT_NE(message.find(small_path + ":7:"), std::string::npos) << message;

    message = failure_of(replaced(text, "  slew_derate_from_library : 1;", "  slew_derate_from_library : 1.0x;"));
    EXPECT_NE(message.find(small_path + ":16:"), std::string::npos) << message;
}

TEST(LibertyHeader, ContinuedStringInCell)
{
    std::string text = replaced(read_text(small_path), "    area : 5.4432;\n",
                                "    statetable (\"CLK GATE\", \"int_GATE\") {\n"
                                "      table : \"L L : - : L ,\\\n"
                                "               H - : - : N \";\n"
                                "    }\n");
    EXPECT_NO_THROW(parse_liberty_header(text, small_path));
}

TEST(LibertyHeader, MissingAttributeNamesFileAndLine)
{
    std::string text = replaced(read_text(small_path), "  slew_derate_from_library : 1;\n", "");
    std::string message = failure_of(text);
    EXPECT_TRUE(std::regex_search(message, std::regex("small_header\\.lib:[0-9]+:"))) << message;
    EXPECT_NE(message.find("slew_derate_from_library"), std::string::npos) << message;
}

TEST(LibertyHeader, MissingOperatingConditions)
{
    std::string text = replaced(read_text(small_path),
                                "  operating_conditions (small) {\n"
                                "    process : 1;\n"
                                "    temperature : 25;\n"
                                "    voltage : 1.2;\n"
                                "  }\n",
                                "");
    std::string message = failure_of(text);
    EXPECT_NE(message.find("operating_conditions"), std::string::npos) << message;
}

TEST(Kit, RefusesKitNotOnThisMachine)
{
    EXPECT_THROW(open_kit("nokit"), Error);
}

TEST(Kit, RefusesMissingPdkRoot)
{
    SavedVariable saved("PDK_ROOT");
    unsetenv("PDK_ROOT");
    EXPECT_THROW(open_kit("ihp-sg13g2"), Error);
}
