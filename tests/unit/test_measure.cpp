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

TEST(ParseRecords, TwoKindsAndTwoKeySets)
{
    std::vector<RecordForm> forms{{"try", 2, {{"x", "pass"}, {"x", "delay", "pass"}}}, {"answer", 1, {{"x"}}}};
    std::string log =
        "Circuit: * bisection\n"
        "HC try 0 1 x=1e-10 pass=0\n"
        "HC try 0 2 x=2e-10 delay=1.5e-10 pass=1\n"
        "HC answer 0 x=2e-10\n";
    auto records = parse_records(log, "HC", forms, "run.log");
    ASSERT_EQ(records.size(), 3u);
    EXPECT_EQ(records[0].kind, "try");
    EXPECT_EQ(records[0].line, 2);
    EXPECT_EQ(records[0].indexes, (std::vector<int>{0, 1}));
    EXPECT_FALSE(records[0].has("delay"));
    EXPECT_DOUBLE_EQ(records[1].at("delay"), 1.5e-10);
    EXPECT_EQ(records[2].kind, "answer");
    EXPECT_EQ(records[2].indexes, (std::vector<int>{0}));
}

TEST(ParseRecords, RefusesBrokenLines)
{
    std::vector<RecordForm> forms{{"try", 2, {{"x", "pass"}, {"x", "delay", "pass"}}}};
    auto failure = [&](const std::string& log) {
        try {
            parse_records(log, "HC", forms, "run.log");
        } catch (const Error& error) {
            return std::string(error.what());
        }
        ADD_FAILURE() << "the log was accepted:\n" << log;
        return std::string();
    };
    EXPECT_NE(failure("HC try 0 1 x=1e-10\n").find("run.log:1: the fields of this try line match no form"),
              std::string::npos);
    EXPECT_NE(failure("HC try 0 1 x=1e-10 delay=1 pass=0 extra=2\n").find("match no form"), std::string::npos);
    EXPECT_NE(failure("HC try 0 x=1e-10 pass=0\n").find("no valid index 2"), std::string::npos);
    EXPECT_NE(failure("HC try 0 -1 x=1e-10 pass=0\n").find("no valid index 2"), std::string::npos);
    EXPECT_NE(failure("HC try 0 1 x=1e-1O pass=0\n").find("garbled value x=1e-1O"), std::string::npos);
    EXPECT_NE(failure("HC try 0 1 x=nan pass=0\n").find("garbled value x=nan"), std::string::npos);
    EXPECT_NE(failure("HC try 0 1 x=1 x=2 pass=0\n").find("field x is printed twice"), std::string::npos);
    EXPECT_NE(failure("HC end 0\n").find("unknown kind"), std::string::npos);
}
