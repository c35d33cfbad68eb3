// Rows of items that stand in the pending list exactly while they miss.
#include "kit/error.hpp"
#include "report/listing.hpp"
#include "report/pending.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace headtail;

namespace {

const char* const pattern = "stage:[A-Za-z0-9_]+/[A-Za-z0-9_]+/[0-9]+(\\.[0-9]+)?um";

const std::vector<JudgedItem> items{
    {"stage:sg13g2_buf_4/metal5/1000um", true, ""},
    {"stage:sg13g2_buf_8/lowcap/700um", false, "receiver slew, fall, +4.32 ps"},
    {"stage:sg13g2_buf_8/lowcap/1000um", false, "receiver slew, fall, +8.30 ps"},
};

ListingCheck check(const std::string& pending)
{
    return check_listing(items, parse_pending(pending, "signoff/pending"), "stage", pattern, "signoff/pending");
}

}  // namespace

TEST(Listing, ListedMissesPass)
{
    ListingCheck result = check("unbuilt:paths  not built\n"
                                "stage:sg13g2_buf_8/lowcap/700um  misses\n"
                                "stage:sg13g2_buf_8/lowcap/1000um  misses\n");
    EXPECT_TRUE(result.passes());
    EXPECT_EQ(result.listed_misses, 2);
}

TEST(Listing, UnlistedMissFails)
{
    ListingCheck result = check("stage:sg13g2_buf_8/lowcap/1000um  misses\n");
    EXPECT_FALSE(result.passes());
    EXPECT_EQ(result.failing, std::vector<std::string>{"stage:sg13g2_buf_8/lowcap/700um"});
    EXPECT_NE(result.messages[0].find("is not listed"), std::string::npos);
    EXPECT_NE(result.messages[0].find("+4.32 ps"), std::string::npos);
}

TEST(Listing, StaleRowFails)
{
    ListingCheck result = check("stage:sg13g2_buf_4/metal5/1000um  misses\n"
                                "stage:sg13g2_buf_8/lowcap/700um  misses\n"
                                "stage:sg13g2_buf_8/lowcap/1000um  misses\n");
    EXPECT_EQ(result.failing, std::vector<std::string>{"stage:sg13g2_buf_4/metal5/1000um"});
    EXPECT_NE(result.messages[0].find("signoff/pending:1:"), std::string::npos);
    EXPECT_NE(result.messages[0].find("stale"), std::string::npos);
}

TEST(Listing, RowNotMeasuredFails)
{
    ListingCheck result = check("stage:sg13g2_buf_8/lowcap/700um  misses\n"
                                "stage:sg13g2_buf_8/lowcap/1000um  misses\n"
                                "stage:sg13g2_buf_8/lowcap/2000um  misses\n");
    EXPECT_EQ(result.failing, std::vector<std::string>{"stage:sg13g2_buf_8/lowcap/2000um"});
    EXPECT_NE(result.messages[0].find("not measured"), std::string::npos);
}

// A run whose plan holds fewer items than the list leaves the other rows to the run that has them,
// but still fails a row of its own scope that it did not measure.
TEST(Listing, RowsOutsideTheScopeAreLeftToTheirRun)
{
    std::set<std::string> scope;
    for (const JudgedItem& item : items)
        scope.insert(item.key);
    auto rows = parse_pending("stage:sg13g2_buf_8/lowcap/700um  misses\n"
                              "stage:sg13g2_buf_8/lowcap/1000um  misses\n"
                              "stage:sg13g2_buf_8/lowcap/2000um  misses in another plan\n",
                              "signoff/pending");
    ListingCheck scoped = check_listing(items, rows, "stage", pattern, "signoff/pending", &scope);
    EXPECT_TRUE(scoped.passes());
    EXPECT_EQ(scoped.outside, std::vector<std::string>{"stage:sg13g2_buf_8/lowcap/2000um"});

    scope.insert("stage:sg13g2_buf_8/lowcap/2000um");
    ListingCheck unmeasured = check_listing(items, rows, "stage", pattern, "signoff/pending", &scope);
    EXPECT_EQ(unmeasured.failing, std::vector<std::string>{"stage:sg13g2_buf_8/lowcap/2000um"});
    EXPECT_TRUE(unmeasured.outside.empty());
}

TEST(Listing, GarbledOrRepeatedRowFails)
{
    for (const char* key : {"stage:sg13g2_buf_8/lowcap", "stage:sg13g2_buf_8/lowcap/700", "stage:sg13g2_buf_8//700um",
                            "stage:sg13g2_buf_8/lowcap/700um/x", "stage:"}) {
        ListingCheck result = check(std::string(key) + "  misses\n"
                                    "stage:sg13g2_buf_8/lowcap/700um  misses\n"
                                    "stage:sg13g2_buf_8/lowcap/1000um  misses\n");
        EXPECT_EQ(result.failing, std::vector<std::string>{key}) << key;
    }
    ListingCheck twice = check("stage:sg13g2_buf_8/lowcap/700um  misses\n"
                               "stage:sg13g2_buf_8/lowcap/1000um  misses\n"
                               "stage:sg13g2_buf_8/lowcap/700um  misses again\n");
    EXPECT_EQ(twice.failing, std::vector<std::string>{"stage:sg13g2_buf_8/lowcap/700um"});

    EXPECT_THROW(check("stage:sg13g2_buf_8/lowcap/700um\n"), Error);
}

TEST(Listing, RowsOfMisses)
{
    EXPECT_EQ(missing_rows(items), "stage:sg13g2_buf_8/lowcap/700um  receiver slew, fall, +4.32 ps\n"
                                   "stage:sg13g2_buf_8/lowcap/1000um  receiver slew, fall, +8.30 ps\n");
}

TEST(Listing, ReplaceRowsKeepsTheOthers)
{
    std::string pending = "# list\n"
                          "unbuilt:paths  not built\n"
                          "stage:sg13g2_buf_8/lowcap/500um  old\n"
                          "unbuilt:histograms  not built\n"
                          "stage:sg13g2_buf_8/lowcap/700um  old\n";
    std::string rows = "# stage rows of run r1\n"
                       "stage:sg13g2_buf_8/lowcap/700um  new\n"
                       "stage:sg13g2_buf_8/lowcap/1000um  new\n";
    EXPECT_EQ(replace_rows(pending, "pending", rows, "rows", "stage"),
              "# list\n"
              "unbuilt:paths  not built\n"
              "stage:sg13g2_buf_8/lowcap/700um  new\n"
              "stage:sg13g2_buf_8/lowcap/1000um  new\n"
              "unbuilt:histograms  not built\n");

    EXPECT_EQ(replace_rows("unbuilt:paths  not built\n", "pending", rows, "rows", "stage"),
              "unbuilt:paths  not built\n"
              "stage:sg13g2_buf_8/lowcap/700um  new\n"
              "stage:sg13g2_buf_8/lowcap/1000um  new\n");
    EXPECT_EQ(replace_rows(pending, "pending", "# no misses\n", "rows", "stage"),
              "# list\nunbuilt:paths  not built\nunbuilt:histograms  not built\n");
}

TEST(Listing, ReplaceRowsRefusesOtherKindsAndGarbledRows)
{
    EXPECT_THROW(replace_rows("", "pending", "unbuilt:paths  not built\n", "rows", "stage"), Error);
    EXPECT_THROW(replace_rows("", "pending", "stage:sg13g2_buf_8/lowcap/700um\n", "rows", "stage"), Error);
    EXPECT_THROW(replace_rows("unbuilt:paths\n", "pending", "", "rows", "stage"), Error);
}
