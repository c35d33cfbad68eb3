#include "kit/error.hpp"
#include "report/pending.hpp"

#include <gtest/gtest.h>

#include <string>

using namespace headtail;

TEST(Pending, UnbuiltAndPresenceRowsPass)
{
    auto rows = parse_pending("# unmet figures\n"
                              "unbuilt:paths  path views are not built\n"
                              "\n"
                              "library:liberty:sg13g2_dfrbp_1/typ_1p20V_25C/present  not characterised yet\n"
                              "headtail:liberty:sg13g2_buf_4/typ_1p20V_25C/present  left out of the sample\n"
                              "budget:ci-characterisation  21 min on 2 cores against 18\n"
                              "stage:sg13g2_buf_8/lowcap/1000um  misses the stage bound\n"
                              "path:sg13g2_dfrbp_1/sg13g2_buf_8/twin/sg13g2_dfrbp_1  misses the stage bound\n"
                              "skip:TimeStages.DISABLED_Example  a disabled test and why\n",
                              "pending");
    ASSERT_EQ(rows.size(), 7u);
    EXPECT_EQ(rows[0].key, "unbuilt:paths");
    EXPECT_EQ(rows[0].reason, "path views are not built");
    EXPECT_EQ(rows[0].line, 2);
    EXPECT_EQ(classify(rows[0], "pending"), RowKind::unbuilt);
    EXPECT_EQ(rows[1].line, 4);
    EXPECT_EQ(classify(rows[1], "pending"), RowKind::presence);
    EXPECT_EQ(classify(rows[2], "pending"), RowKind::presence);
    EXPECT_EQ(classify(rows[3], "pending"), RowKind::budget);
    EXPECT_EQ(classify(rows[4], "pending"), RowKind::stage);
    EXPECT_EQ(classify(rows[5], "pending"), RowKind::path);
    EXPECT_EQ(classify(rows[6], "pending"), RowKind::skip);
    EXPECT_NO_THROW(check_pending(rows, "pending"));
}

TEST(Pending, AccuracyRowsThrow)
{
    for (const char* key : {"headtail:reference:sg13g2_buf_4/typ_1p20V_25C", "library:arcs:sg13g2_buf_4",
                            "unseen:sg13g2_buf_4/cell_rise",
                            "wire:metal5/pi", "energy:metal5/supply", "paths:ci/arrival", "median:sg13g2_buf_8"}) {
        auto rows = parse_pending(std::string(key) + "  misses its bound\n", "pending");
        ASSERT_EQ(rows.size(), 1u) << key;
        EXPECT_EQ(classify(rows[0], "pending"), RowKind::accuracy) << key;
        EXPECT_THROW(check_pending(rows, "pending"), Error) << key;
    }
}

TEST(Pending, RowWithoutReasonNamesLine)
{
    try {
        parse_pending("unbuilt:paths  path views are not built\n"
                      "\n"
                      "unbuilt:histograms\n",
                      "signoff/pending");
        ADD_FAILURE() << "a row without a reason was read";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("signoff/pending:3:"), std::string::npos) << message;
    }
}

TEST(Pending, UnknownKindThrows)
{
    auto rows = parse_pending("foo:bar reason\n", "pending");
    EXPECT_THROW(check_pending(rows, "pending"), Error);
}

TEST(Pending, SignoffListPasses)
{
    auto rows = read_pending("signoff/pending");
    EXPECT_FALSE(rows.empty());
    EXPECT_NO_THROW(check_pending(rows, "signoff/pending"));
}

TEST(Pending, MissingFileThrows)
{
    EXPECT_THROW(read_pending("signoff/no_such_pending"), Error);
}
