#include "kit/error.hpp"
#include "spice/measure.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace headtail;

namespace {

const std::vector<std::string> keys = {"d", "s"};

std::string parse_failure(const std::string& log)
{
    try {
        parse_tagged(log, "HT", 2, keys, "run.log");
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "the log was accepted:\n" << log;
    return "";
}

std::string check_failure(const std::string& log)
{
    try {
        check_log(log, "run.log");
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "the log was accepted:\n" << log;
    return "";
}

}  // namespace

TEST(ParseTagged, CompleteLog)
{
    std::string log =
        "Circuit: * buf_4 delay\n"
        "HT 1 d=1.5e-10 s=4e-11\n"
        "HT 0 d=1.25e-10 s=3.5e-11\n";
    auto points = parse_tagged(log, "HT", 2, keys, "run.log");
    ASSERT_EQ(points.size(), 2u);
    EXPECT_EQ(points[0].index, 0);
    EXPECT_EQ(points[1].index, 1);
    EXPECT_DOUBLE_EQ(points[0].at("d"), 1.25e-10);
    EXPECT_DOUBLE_EQ(points[1].at("s"), 4e-11);
}

TEST(ParseTagged, RefusesBrokenLogs)
{
    std::string first = "HT 0 d=1.25e-10 s=3.5e-11\n";

    // missing point
    EXPECT_NE(parse_failure(first).find("run.log"), std::string::npos);

    // garbled number
    EXPECT_NE(parse_failure(first + "HT 1 d=1.2x3 s=4e-11\n").find("run.log:2:"), std::string::npos);

    // duplicated point
    EXPECT_NE(parse_failure(first + first + "HT 1 d=1.5e-10 s=4e-11\n").find("run.log:2:"), std::string::npos);

    // missing key
    EXPECT_NE(parse_failure(first + "HT 1 d=1.5e-10\n").find("run.log:2:"), std::string::npos);

    // unexpected key
    EXPECT_NE(parse_failure(first + "HT 1 d=1.5e-10 s=4e-11 q=1\n").find("run.log:2:"), std::string::npos);

    // line without index
    EXPECT_NE(parse_failure(first + "HT d=1.5e-10 s=4e-11\n").find("run.log:2:"), std::string::npos);
}

TEST(CheckLog, FailsOnNgspiceErrors)
{
    std::string clean = "Circuit: * buf_4 delay\nDoing analysis at TEMP = 25.000000 and TNOM = 25.000000\n";

    std::string message = check_failure(clean + " meas tran bad when v(x)=2 cross=1 failed!\n");
    EXPECT_NE(message.find("run.log:3:"), std::string::npos) << message;

    message = check_failure(clean + "Error: measure  bad  when(WHEN) : out of interval\n");
    EXPECT_NE(message.find("run.log:3:"), std::string::npos) << message;
}

TEST(CheckLog, PassesCleanLog)
{
    std::string log =
        "Circuit: * buf_4 delay\n"
        "Doing analysis at TEMP = 25.000000 and TNOM = 25.000000\n"
        "HT 0 d=1.25e-10 s=3.5e-11\n";
    EXPECT_NO_THROW(check_log(log, "run.log"));
}
