// Rows of items that stand in the pending list exactly while they miss.
#include "kit/error.hpp"
#include "report/listing.hpp"
#include "report/pending.hpp"

#include <gtest/gtest.h>

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

using namespace headtail;

namespace {

const char* const pattern = "stage:[A-Za-z0-9_]+/[A-Za-z0-9_]+/[0-9]+(\\.[0-9]+)?um";

const std::vector<JudgedItem> items{
    {"stage:sg13g2_buf_4/metal5/1000um", true, "", {}},
    {"stage:sg13g2_buf_8/lowcap/700um", false, "misses receiver_slew/fall; worst: +4.32 ps", {"receiver_slew/fall"}},
    {"stage:sg13g2_buf_8/lowcap/1000um", false, "misses receiver_slew/fall; worst: +8.30 ps", {"receiver_slew/fall"}},
};

// a row of a stage that misses its falling receiver slew
const char* const misses = "  misses receiver_slew/fall; worst: +4.32 ps\n";

ListingCheck check(const std::string& pending)
{
    return check_listing(items, parse_pending(pending, "signoff/pending"), "stage", pattern, "signoff/pending");
}

std::string row(const std::string& key)
{
    return key + misses;
}

}  // namespace

TEST(Listing, ListedMissesPass)
{
    ListingCheck result = check("unbuilt:paths  not built\n" + row("stage:sg13g2_buf_8/lowcap/700um") +
                                row("stage:sg13g2_buf_8/lowcap/1000um"));
    EXPECT_TRUE(result.passes());
    EXPECT_EQ(result.listed_misses, 2);
}

TEST(Listing, UnlistedMissFails)
{
    ListingCheck result = check(row("stage:sg13g2_buf_8/lowcap/1000um"));
    EXPECT_FALSE(result.passes());
    EXPECT_EQ(result.failing, std::vector<std::string>{"stage:sg13g2_buf_8/lowcap/700um"});
    EXPECT_NE(result.messages[0].find("is not listed"), std::string::npos);
    EXPECT_NE(result.messages[0].find("+4.32 ps"), std::string::npos);
}

TEST(Listing, StaleRowFails)
{
    ListingCheck result = check(row("stage:sg13g2_buf_4/metal5/1000um") + row("stage:sg13g2_buf_8/lowcap/700um") +
                                row("stage:sg13g2_buf_8/lowcap/1000um"));
    EXPECT_EQ(result.failing, std::vector<std::string>{"stage:sg13g2_buf_4/metal5/1000um"});
    EXPECT_NE(result.messages[0].find("signoff/pending:1:"), std::string::npos);
    EXPECT_NE(result.messages[0].find("stale"), std::string::npos);
}

TEST(Listing, RowNotMeasuredFails)
{
    ListingCheck result = check(row("stage:sg13g2_buf_8/lowcap/700um") + row("stage:sg13g2_buf_8/lowcap/1000um") +
                                row("stage:sg13g2_buf_8/lowcap/2000um"));
    EXPECT_EQ(result.failing, std::vector<std::string>{"stage:sg13g2_buf_8/lowcap/2000um"});
    EXPECT_NE(result.messages[0].find("not measured"), std::string::npos);
}

// A row of an item that the run left out, because a cell is not in the written Liberty, fails with
// the reason, since the item stands under that cell's presence row instead.
TEST(Listing, RowOfAnItemLeftOutFails)
{
    std::map<std::string, std::string> left_out{
        {"stage:sg13g2_buf_8/lowcap/2000um", "sg13g2_buf_8 is not in the written Liberty"}};
    auto rows = parse_pending(row("stage:sg13g2_buf_8/lowcap/700um") + row("stage:sg13g2_buf_8/lowcap/1000um") +
                                  row("stage:sg13g2_buf_8/lowcap/2000um"),
                              "signoff/pending");
    ListingCheck result = check_listing(items, rows, "stage", pattern, "signoff/pending", nullptr, left_out);
    EXPECT_EQ(result.failing, std::vector<std::string>{"stage:sg13g2_buf_8/lowcap/2000um"});
    EXPECT_NE(result.messages[0].find("left it out (sg13g2_buf_8 is not in the written Liberty)"), std::string::npos)
        << result.messages[0];
}

// A run whose plan holds fewer items than the list leaves the other rows to the run that has them,
// but still fails a row of its own scope that it did not measure.
TEST(Listing, RowsOutsideTheScopeAreLeftToTheirRun)
{
    std::set<std::string> scope;
    for (const JudgedItem& item : items)
        scope.insert(item.key);
    auto rows = parse_pending(row("stage:sg13g2_buf_8/lowcap/700um") + row("stage:sg13g2_buf_8/lowcap/1000um") +
                                  "stage:sg13g2_buf_8/lowcap/2000um  misses receiver_slew/rise; worst: in another plan\n",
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
    const std::string good = row("stage:sg13g2_buf_8/lowcap/700um") + row("stage:sg13g2_buf_8/lowcap/1000um");
    for (const char* key : {"stage:sg13g2_buf_8/lowcap", "stage:sg13g2_buf_8/lowcap/700", "stage:sg13g2_buf_8//700um",
                            "stage:sg13g2_buf_8/lowcap/700um/x", "stage:"}) {
        ListingCheck result = check(row(key) + good);
        EXPECT_EQ(result.failing, std::vector<std::string>{key}) << key;
    }
    ListingCheck twice = check(good + row("stage:sg13g2_buf_8/lowcap/700um"));
    EXPECT_EQ(twice.failing, std::vector<std::string>{"stage:sg13g2_buf_8/lowcap/700um"});

    // a row whose reason names no FIGURE/EDGE, as rows were written before
    for (const char* reason : {"misses the stage bound: receiver slew, fall", "misses ; worst: +4.32 ps",
                               "misses receiver_slew; worst: +4.32 ps", "misses /fall; worst: +4.32 ps",
                               "misses receiver_slew/fall/rise; worst: +4.32 ps", "holds"}) {
        ListingCheck result =
            check("stage:sg13g2_buf_8/lowcap/700um  " + std::string(reason) + "\n" + row("stage:sg13g2_buf_8/lowcap/1000um"));
        EXPECT_EQ(result.failing, std::vector<std::string>{"stage:sg13g2_buf_8/lowcap/700um"}) << reason;
    }

    EXPECT_THROW(check("stage:sg13g2_buf_8/lowcap/700um\n"), Error);
}

TEST(Listing, NamedMissesOfARow)
{
    EXPECT_EQ(named_misses("k", "misses b/fall a/rise; worst: x (run r)"), (std::set<std::string>{"a/rise", "b/fall"}));
    EXPECT_EQ(miss_reason({"a/rise", "b/fall"}, "x", "r"), "misses a/rise b/fall; worst: x (run r)");
    EXPECT_THROW(named_misses("k", "misses a/rise worst: x"), Error);
}

// Items leave out under the presence row of their first missing cell, in either order of the cells.
TEST(Listing, SelectionByCells)
{
    std::vector<std::pair<std::string, std::vector<std::string>>> items{
        {"stage:sg13g2_buf_4/metal5/50um", {"sg13g2_buf_4", "sg13g2_buf_4"}},
        {"stage:sg13g2_buf_8/metal5/50um", {"sg13g2_buf_8", "sg13g2_buf_4"}},
        {"stage:sg13g2_buf_4/metal5/100um", {"sg13g2_buf_4", "sg13g2_dllrq_1"}},
        {"stage:sg13g2_buf_4/metal5/100um", {"sg13g2_buf_4", "sg13g2_dllrq_1"}},
    };
    const std::set<std::string> liberty{"sg13g2_buf_4", "sg13g2_dfrbp_1"};
    const std::string buf_8 = "library:liberty:sg13g2_buf_8/typ_1p20V_25C/present";
    const std::string latch = "library:liberty:sg13g2_dllrq_1/typ_1p20V_25C/present";

    CellSelection listed = select_by_cells(items, liberty, "typ_1p20V_25C", {buf_8, latch}, "stage");
    EXPECT_EQ(listed.kept, std::vector<size_t>{0});
    ASSERT_EQ(listed.dropped.size(), 2u);
    EXPECT_EQ(listed.dropped[0], "stage stage:sg13g2_buf_8/metal5/50um left out: sg13g2_buf_8 is not in the written "
                                 "Liberty (" + buf_8 + ")");
    EXPECT_NE(listed.dropped[1].find(latch), std::string::npos);
    EXPECT_EQ(listed.left_out.size(), 2u);
    EXPECT_TRUE(listed.missing_rows.empty());

    CellSelection unlisted = select_by_cells(items, liberty, "typ_1p20V_25C", {latch}, "stage");
    EXPECT_EQ(unlisted.missing_rows, std::vector<std::string>{buf_8});

    // both cells missing: the first of the item's cells names the row
    std::vector<std::pair<std::string, std::vector<std::string>>> both{{"k", {"sg13g2_buf_8", "sg13g2_dllrq_1"}},
                                                                       {"j", {"sg13g2_dllrq_1", "sg13g2_buf_8"}}};
    CellSelection first = select_by_cells(both, liberty, "typ_1p20V_25C", {}, "stage");
    EXPECT_EQ(first.missing_rows, (std::vector<std::string>{buf_8, latch}));
    EXPECT_NE(first.left_out.at("k").find("sg13g2_buf_8"), std::string::npos);
    EXPECT_NE(first.left_out.at("j").find("sg13g2_dllrq_1"), std::string::npos);

    // a key with one item kept is measured, so it is only partly left out
    std::vector<std::pair<std::string, std::vector<std::string>>> mixed{{"k", {"sg13g2_buf_4"}},
                                                                        {"k", {"sg13g2_buf_8"}}};
    CellSelection partly = select_by_cells(mixed, liberty, "typ_1p20V_25C", {buf_8}, "stage");
    EXPECT_EQ(partly.kept, std::vector<size_t>{0});
    EXPECT_TRUE(partly.left_out.empty());
    EXPECT_NE(partly.dropped.at(0).find("partly left out"), std::string::npos);
}

TEST(Listing, RowsOfMisses)
{
    EXPECT_EQ(missing_rows(items), "stage:sg13g2_buf_8/lowcap/700um  misses receiver_slew/fall; worst: +4.32 ps\n"
                                   "stage:sg13g2_buf_8/lowcap/1000um  misses receiver_slew/fall; worst: +8.30 ps\n");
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
