#include "kit/error.hpp"
#include "spice/deck.hpp"

#include <gtest/gtest.h>

#include <map>
#include <string>

using namespace headtail;

TEST(RenderTemplate, FillsFields)
{
    std::map<std::string, std::string> values = {{"cell", "sg13g2_buf_4"}, {"vdd", "1.2"}, {"stop", "5e-09"}};
    std::string text = "* {{cell}} delay\nVDD VDD 0 {{vdd}}\n.tran 1e-12 {{stop}}\n";
    EXPECT_EQ(render_template(text, values, "delay.sp"), "* sg13g2_buf_4 delay\nVDD VDD 0 1.2\n.tran 1e-12 5e-09\n");
}

TEST(RenderTemplate, FieldWithoutValueNamesLine)
{
    std::map<std::string, std::string> values = {{"vdd", "1.2"}};
    std::string text = "* delay\nVDD VDD 0 {{vdd}}\n.tran 1e-12 {{stop}}\n";
    try {
        render_template(text, values, "delay.sp");
        ADD_FAILURE() << "the template was rendered";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("delay.sp:3:"), std::string::npos) << message;
        EXPECT_NE(message.find("stop"), std::string::npos) << message;
    }
}

TEST(RenderTemplate, RefusesMissingTitleLine)
{
    std::map<std::string, std::string> values = {{"vdd", "1.2"}};
    EXPECT_THROW(render_template("VDD VDD 0 {{vdd}}\n.end\n", values, "delay.sp"), Error);
    EXPECT_THROW(render_template("\n* delay\n.end\n", values, "delay.sp"), Error);
}
