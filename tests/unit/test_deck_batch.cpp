// Point decks and caller-read decks run in one pool, each point kept under its item.
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "spice/batch.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace headtail;

namespace {

// A divider of 1k over the lower resistor that needs none of the kit's models, printing v(b) as
// each of its points
std::string divider_deck(const std::string& lower, int points)
{
    std::string lines;
    for (int n = 0; n < points; ++n)
        lines += "echo \"HT " + std::to_string(n) + " v=$&vb\"\n";
    std::string deck = "* headtail batch divider\n"
                       "v1 a 0 1.2\n"
                       "r1 a b 1k\n"
                       "r2 b 0 " + lower + "\n"
                       ".control\n"
                       "set num_threads=1\n"
                       "op\n"
                       "let vb = v(b)\n" +
                       lines + ".endc\n.end\n";
    return deck;
}

SpiceJob job_of(const std::string& name, const std::string& deck, int points)
{
    SpiceJob job;
    job.name = name;
    job.deck = deck;
    job.points = points;
    job.transients = 1;
    job.keys = {"v"};
    return job;
}

}  // namespace

TEST(DeckBatch, PointsUnderTheirItemsAndCallerReadDecks)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 2);
    PointDecks decks;
    decks.jobs = {job_of("half", divider_deck("1k", 2), 2), job_of("third", divider_deck("500", 1), 1)};
    decks.items = {{"a", "b"}, {"c"}};
    DeckBatch batch;
    batch.add(decks, "divider deck");
    size_t failing = batch.add(job_of("broken", "* no control block\nr1 a 0 1k\n.end\n", 1));
    batch.run(runner);

    EXPECT_NEAR(batch.point("a").point.at("v"), 0.6, 1e-9);
    EXPECT_EQ(batch.point("b").point.index, 1);
    EXPECT_NEAR(batch.point("c").point.at("v"), 0.4, 1e-9);
    EXPECT_EQ(batch.point("c").deck, "third");
    EXPECT_THROW(batch.point("d"), Error);
    EXPECT_FALSE(batch.result(failing).ok);
    EXPECT_THROW(batch.result(failing + 1), Error);
    EXPECT_THROW(batch.run(runner), Error);
}

TEST(DeckBatch, FailedPointDeckOrMismatchedItemsFail)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);

    PointDecks broken;
    broken.jobs = {job_of("broken", "* no control block\nr1 a 0 1k\n.end\n", 1)};
    broken.items = {{"a"}};
    DeckBatch failing;
    failing.add(broken, "divider deck");
    try {
        failing.run(runner);
        ADD_FAILURE() << "a failed point deck passed";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("divider deck broken failed"), std::string::npos) << error.what();
    }

    // two decks giving the same item
    PointDecks twice;
    twice.jobs = {job_of("one", divider_deck("1k", 1), 1), job_of("two", divider_deck("500", 1), 1)};
    twice.items = {{"a"}, {"a"}};
    DeckBatch repeated;
    repeated.add(twice, "divider deck");
    EXPECT_THROW(repeated.run(runner), Error);

    PointDecks uneven;
    uneven.jobs = {job_of("one", divider_deck("1k", 1), 1)};
    DeckBatch refused;
    EXPECT_THROW(refused.add(uneven, "divider deck"), Error);
    EXPECT_THROW(DeckBatch().point("a"), Error);
}
