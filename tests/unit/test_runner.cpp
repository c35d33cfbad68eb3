#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "spice/batch.hpp"
#include "spice/runner.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <future>
#include <filesystem>
#include <sched.h>
#include <sstream>
#include <thread>
#include <string>
#include <vector>

using namespace headtail;
namespace fs = std::filesystem;

namespace {


// A divider that needs none of the kit's models; the control lines go between op and .endc.
std::string divider_deck(const std::string& control)
{
    return "* headtail runner divider\n"
           "v1 a 0 1.2\n"
           "r1 a b 1k\n"
           "r2 b 0 1k\n"
           ".control\n"
           "set num_threads=1\n"
           "op\n"
           "let vb = v(b)\n" +
           control +
           ".endc\n"
           ".end\n";
}

SpiceJob job_of(const std::string& name, const std::string& deck, int points = 1)
{
    SpiceJob job;
    job.name = name;
    job.deck = deck;
    job.points = points;
    job.transients = 1;
    job.keys = {"v"};
    return job;
}

// Result entries of the cache; the version files beside them are not results.
int cache_entries(const fs::path& build)
{
    int count = 0;
    if (fs::is_directory(build / "cache"))
        for (const auto& entry : fs::directory_iterator(build / "cache"))
            if (entry.path().extension() == ".txt")
                ++count;
    return count;
}

}  // namespace

TEST(SpiceRunner, RunsThenCaches)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    SpiceJob job = job_of("divider", divider_deck("echo \"HT 0 v=$&vb\"\n"));

    auto first = runner.run({job});
    ASSERT_EQ(first.size(), 1u);
    ASSERT_TRUE(first[0].ok) << first[0].error;
    EXPECT_FALSE(first[0].from_cache);
    ASSERT_EQ(first[0].points.size(), 1u);
    EXPECT_NEAR(first[0].points[0].at("v"), 0.6, 1e-9);
    EXPECT_EQ(runner.counts().decks_started, 1);
    EXPECT_EQ(runner.counts().decks_cached, 0);
    EXPECT_EQ(runner.counts().transients_started, 1);
    EXPECT_EQ(runner.counts().transients_cached, 0);
    EXPECT_EQ(cache_entries(build.path), 1);

    auto second = runner.run({job});
    ASSERT_TRUE(second[0].ok) << second[0].error;
    EXPECT_TRUE(second[0].from_cache);
    ASSERT_EQ(second[0].points.size(), 1u);
    EXPECT_EQ(second[0].points[0].at("v"), first[0].points[0].at("v"));
    EXPECT_EQ(runner.counts().decks_started, 1);
    EXPECT_EQ(runner.counts().decks_cached, 1);
    EXPECT_EQ(runner.counts().transients_started, 1);
    EXPECT_EQ(runner.counts().transients_cached, 1);
    EXPECT_EQ(runner.counts().decks_failed, 0);
}

TEST(SpiceRunner, ErrorLineIsNeverCached)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    SpiceJob job = job_of("planted", divider_deck("echo \"HT 0 v=$&vb\"\necho \"Error: planted\"\n"));

    auto first = runner.run({job});
    EXPECT_FALSE(first[0].ok);
    EXPECT_NE(first[0].error.find("Error: planted"), std::string::npos) << first[0].error;
    EXPECT_EQ(runner.counts().decks_started, 1);
    EXPECT_EQ(runner.counts().decks_failed, 1);

    auto second = runner.run({job});
    EXPECT_FALSE(second[0].ok);
    EXPECT_FALSE(second[0].from_cache);
    EXPECT_EQ(runner.counts().decks_started, 2);
    EXPECT_EQ(runner.counts().decks_cached, 0);
    EXPECT_EQ(runner.counts().decks_failed, 2);
    EXPECT_EQ(runner.counts().transients_started, 2);
    EXPECT_EQ(cache_entries(build.path), 0);
}

TEST(SpiceRunner, FailedMeasureIsNeverCached)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    // v(b) stays at 0.6 V, so the crossing at 5 V is never found
    SpiceJob job = job_of("meas", divider_deck("tran 1n 10n\n"
                                               "meas tran tx when v(b)=5 cross=1\n"
                                               "echo \"HT 0 v=$&vb\"\n"));

    auto first = runner.run({job});
    EXPECT_FALSE(first[0].ok);
    EXPECT_NE(first[0].error.find("tx"), std::string::npos) << first[0].error;

    runner.run({job});
    EXPECT_EQ(runner.counts().decks_started, 2);
    EXPECT_EQ(cache_entries(build.path), 0);
}

TEST(SpiceRunner, MissingPointFails)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    SpiceJob job = job_of("one of two", divider_deck("echo \"HT 0 v=$&vb\"\n"), 2);

    auto result = runner.run({job});
    EXPECT_FALSE(result[0].ok);
    EXPECT_NE(result[0].error.find("point 1 of 2"), std::string::npos) << result[0].error;
    EXPECT_EQ(runner.counts().decks_failed, 1);
    EXPECT_EQ(cache_entries(build.path), 0);
}

TEST(SpiceRunner, CheckedJobKeepsItsLinesAndCaches)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    SpiceJob job = job_of("checked", divider_deck("echo \"HT try 0 v=$&vb\"\necho \"HT try 1 v=$&vb\"\n"));
    job.keys.clear();
    int checks = 0;
    job.check = [&checks](const std::string& lines, const std::string&) {
        ++checks;
        if (lines != "HT try 0 v=0.6\nHT try 1 v=0.6\n")
            fail("unexpected lines:\n" + lines);
    };
    auto first = runner.run({job});
    ASSERT_TRUE(first[0].ok) << first[0].error;
    EXPECT_TRUE(first[0].points.empty());
    EXPECT_EQ(first[0].lines, "HT try 0 v=0.6\nHT try 1 v=0.6\n");
    auto second = runner.run({job});
    ASSERT_TRUE(second[0].ok) << second[0].error;
    EXPECT_TRUE(second[0].from_cache);
    EXPECT_EQ(second[0].lines, first[0].lines);
    EXPECT_EQ(checks, 2);
}

TEST(SpiceRunner, RecordLinesAreKeptCheckedAndCached)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    SpiceJob job = job_of("recorded", divider_deck("echo \"HW sample 0 1 0 t=0 v=$&vb\"\n"
                                                   "echo \"HT 0 v=$&vb\"\n"
                                                   "echo \"HX 0 v=$&vb\"\n"));
    job.record_tag = "HW";
    const std::string kept = "HW sample 0 1 0 t=0 v=0.6\nHT 0 v=0.6\n";
    int checks = 0;
    job.check = [&](const std::string& lines, const std::string&) {
        ++checks;
        if (lines != kept)
            fail("unexpected lines:\n" + lines);
    };
    auto first = runner.run({job});
    ASSERT_TRUE(first[0].ok) << first[0].error;
    EXPECT_EQ(first[0].lines, kept);
    ASSERT_EQ(first[0].points.size(), 1u);
    EXPECT_NEAR(first[0].points[0].at("v"), 0.6, 1e-9);

    auto second = runner.run({job});
    ASSERT_TRUE(second[0].ok) << second[0].error;
    EXPECT_TRUE(second[0].from_cache);
    EXPECT_EQ(second[0].lines, kept);
    ASSERT_EQ(second[0].points.size(), 1u);
    EXPECT_EQ(checks, 2);
}

TEST(SpiceRunner, RefusedCheckIsNeverCached)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    SpiceJob job = job_of("refused", divider_deck("echo \"HT try 0 v=$&vb\"\n"));
    job.check = [](const std::string&, const std::string& source) { fail(source + ": planted refusal"); };
    auto result = runner.run({job});
    EXPECT_FALSE(result[0].ok);
    EXPECT_NE(result[0].error.find("planted refusal"), std::string::npos) << result[0].error;
    EXPECT_EQ(cache_entries(build.path), 0);
}

TEST(SpiceRunner, RefusedWordFailsTheRun)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    SpiceJob job = job_of("warned", divider_deck("echo \"HT 0 v=$&vb\"\necho \"Warning : planted\"\n"));
    auto plain = runner.run({job});
    EXPECT_TRUE(plain[0].ok) << plain[0].error;
    TemporaryFolder other;
    SpiceRunner strict(open_kit("ihp-sg13g2"), other.path.string(), 1);
    job.refuse = {"Warning"};
    auto refused = strict.run({job});
    EXPECT_FALSE(refused[0].ok);
    EXPECT_NE(refused[0].error.find("Warning : planted"), std::string::npos) << refused[0].error;
    EXPECT_EQ(cache_entries(other.path), 0);
}

namespace {

// Sixty points of three fields, so the stored entry runs well past 300 bytes.
std::string long_divider_deck()
{
    std::string control;
    for (int i = 0; i < 60; ++i)
        control += "echo \"HT " + std::to_string(i) + " v=$&vb w=$&vb u=$&vb\"\n";
    return divider_deck(control);
}

std::vector<fs::path> cache_files(const fs::path& build)
{
    std::vector<fs::path> files;
    for (const auto& entry : fs::directory_iterator(build / "cache"))
        if (entry.path().extension() == ".txt")
            files.push_back(entry.path());
    return files;
}

int lines_with(const std::string& text, const std::string& word)
{
    std::istringstream in(text);
    std::string line;
    int count = 0;
    while (std::getline(in, line))
        if (line.find(word) != std::string::npos)
            ++count;
    return count;
}

}  // namespace

TEST(SpiceRunner, CorruptEntriesAreSimulatedAgain)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    SpiceJob truncated = job_of("truncated", long_divider_deck(), 60);
    truncated.keys = {"v", "w", "u"};
    SpiceJob garbled = job_of("garbled", divider_deck("echo \"HT 0 v=$&vb\"\n"));
    std::vector<SpiceJob> jobs{truncated, garbled};

    auto first = runner.run(jobs);
    ASSERT_TRUE(first[0].ok) << first[0].error;
    ASSERT_TRUE(first[1].ok) << first[1].error;
    auto files = cache_files(build.path);
    ASSERT_EQ(files.size(), 2u);
    for (const fs::path& file : files) {
        if (fs::file_size(file) > 300)
            fs::resize_file(file, 300);
        else
            write_atomically(file.string(), "HT 0 v=abc\n");
    }

    testing::internal::CaptureStderr();
    auto second = runner.run(jobs);
    std::string warnings = testing::internal::GetCapturedStderr();
    for (const SpiceResult& result : second) {
        EXPECT_TRUE(result.ok) << result.error;
        EXPECT_FALSE(result.from_cache);
    }
    ASSERT_EQ(second[0].points.size(), 60u);
    EXPECT_NEAR(second[0].points[59].at("u"), 0.6, 1e-9);
    EXPECT_NEAR(second[1].points[0].at("v"), 0.6, 1e-9);
    EXPECT_EQ(lines_with(warnings, "warning: cache entry"), 2) << warnings;
    for (const fs::path& file : files)
        EXPECT_EQ(lines_with(warnings, file.stem().string() + " does not parse"), 1) << warnings;
    EXPECT_EQ(runner.counts().decks_started, 4);
    EXPECT_EQ(runner.counts().decks_failed, 0);

    testing::internal::CaptureStderr();
    auto third = runner.run(jobs);
    EXPECT_EQ(testing::internal::GetCapturedStderr(), "");
    for (const SpiceResult& result : third)
        EXPECT_TRUE(result.from_cache);
    EXPECT_EQ(runner.counts().decks_started, 4);
    EXPECT_EQ(runner.counts().decks_cached, 2);
}

TEST(SpiceRunner, CountsAddUpToTheJobs)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 2);
    SpiceJob good = job_of("good", divider_deck("echo \"HT 0 v=$&vb\"\n"));
    SpiceJob corrupt = job_of("corrupt", divider_deck("echo \"HT 0 v=$&vb\"\necho \"HX corrupt\"\n"));
    runner.run({corrupt});
    auto files = cache_files(build.path);
    ASSERT_EQ(files.size(), 1u);
    write_atomically(files[0].string(), "the entry of another tool\n");
    runner.run({good});

    // the dependencies of this deck cannot be read, so ngspice is never started for it
    SpiceJob unreadable = job_of("unreadable", ".include /nonexistent/headtail/models.lib\n" +
                                                  divider_deck("echo \"HT 0 v=$&vb\"\n"));
    SpiceJob other = job_of("other", divider_deck("echo \"HT 0 v=$&vb\"\necho \"HX other\"\n"));
    std::vector<SpiceJob> jobs{good, unreadable, corrupt, other};

    SpiceRunner fresh(open_kit("ihp-sg13g2"), build.path.string(), 2);
    testing::internal::CaptureStderr();
    auto results = fresh.run(jobs);
    std::string warnings = testing::internal::GetCapturedStderr();
    EXPECT_FALSE(results[1].ok);
    EXPECT_NE(results[1].error.find("does not exist"), std::string::npos) << results[1].error;
    EXPECT_EQ(lines_with(warnings, "warning: cache entry"), 1) << warnings;

    const RunCounts& counts = fresh.counts();
    EXPECT_EQ(counts.decks_started, 2);
    EXPECT_EQ(counts.decks_cached, 1);
    EXPECT_EQ(counts.decks_not_started, 1);
    EXPECT_EQ(counts.decks_failed, 1);
    EXPECT_EQ(counts.decks_started + counts.decks_cached + counts.decks_not_started, static_cast<long>(jobs.size()));
    EXPECT_EQ(counts.transients_started + counts.transients_cached + counts.transients_not_started,
              static_cast<long>(jobs.size()));
}

TEST(SpiceRunner, OneProgressLineForEachDeck)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 2);
    std::ostringstream progress;
    runner.report_progress(progress);
    std::vector<SpiceJob> jobs;
    for (int i = 0; i < 3; ++i)
        jobs.push_back(job_of("divider/" + std::to_string(i),
                              divider_deck("echo \"HT 0 v=$&vb\"\necho \"HX " + std::to_string(i) + "\"\n")));
    runner.run(jobs);
    runner.run(jobs);

    EXPECT_EQ(lines_with(progress.str(), "deck "), 6) << progress.str();
    EXPECT_EQ(lines_with(progress.str(), "/3 divider/"), 6) << progress.str();
    EXPECT_EQ(lines_with(progress.str(), "deck 3/3 divider/"), 2) << progress.str();
    EXPECT_EQ(lines_with(progress.str(), "3 transients started, 3 cached so far (0 started, 3 cached, 0 not started)"),
              1)
        << progress.str();
    EXPECT_EQ(progress.str().find('\033'), std::string::npos);
    EXPECT_EQ(progress.str().find('\r'), std::string::npos);
}

// one pool for every caller

TEST(SpiceRunner, LongestDeckFirstInEitherOrder)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    SpiceJob short_deck = job_of("short", divider_deck("echo \"HT 0 v=$&vb\"\necho \"HX short\"\n"));
    SpiceJob long_deck = job_of("long", divider_deck("echo \"HT 0 v=$&vb\"\necho \"HX long\"\n"));
    short_deck.transients = 3;
    long_deck.transients = 40;

    auto first = runner.run({short_deck, long_deck});
    auto second = runner.run({long_deck, short_deck});
    EXPECT_EQ(runner.started_order(), (std::vector<std::string>{"long", "short", "long", "short"}));
    // results still come back in the order of the jobs
    ASSERT_TRUE(first[0].ok && first[1].ok && second[0].ok && second[1].ok);
    EXPECT_EQ(first[0].transients, 3);
    EXPECT_EQ(second[0].transients, 40);
}

TEST(SpiceRunner, CallersShareThePoolAndAFailedDeckFailsItsOwnCaller)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 2);
    std::vector<SpiceJob> good, mixed;
    for (int i = 0; i < 4; ++i) {
        good.push_back(job_of("good/" + std::to_string(i),
                              divider_deck("echo \"HT 0 v=$&vb\"\necho \"HX good " + std::to_string(i) + "\"\n")));
        good.back().transients = 2 + i;
    }
    mixed.push_back(job_of("mixed/ok", divider_deck("echo \"HT 0 v=$&vb\"\necho \"HX mixed\"\n")));
    mixed.push_back(job_of("mixed/error", divider_deck("echo \"Error: a deck that fails\"\n")));
    mixed[0].transients = 7;
    mixed[1].transients = 11;

    RunCounts good_counts, mixed_counts;
    auto good_future = std::async(std::launch::async, [&] { return runner.run(good, &good_counts); });
    auto mixed_results = runner.run(mixed, &mixed_counts);
    auto good_results = good_future.get();
    for (const SpiceResult& result : good_results)
        EXPECT_TRUE(result.ok) << result.error;
    EXPECT_TRUE(mixed_results[0].ok) << mixed_results[0].error;
    EXPECT_FALSE(mixed_results[1].ok);
    EXPECT_EQ(mixed_counts.decks_failed, 1);
    EXPECT_EQ(good_counts.decks_failed, 0);

    // a DeckBatch of point decks fails on the failed deck
    DeckBatch batch;
    PointDecks decks;
    decks.jobs = mixed;
    decks.items = {{"a"}, {"b"}};
    batch.add(decks, "test deck");
    EXPECT_THROW(batch.run(runner), Error);

    // every deck is counted once, started or cached, and the counts add up to the jobs' transients
    RunCounts total = runner.counts();
    EXPECT_EQ(good_counts.transients_started + good_counts.transients_cached, 2 + 3 + 4 + 5);
    EXPECT_EQ(mixed_counts.transients_started + mixed_counts.transients_cached, 7 + 11);
    EXPECT_EQ(total.transients_started + total.transients_cached + total.transients_not_started, 14 + 18 + 18);
    EXPECT_EQ(total.transients_cached, 7);
}

TEST(SpiceRunner, CountedTransientsReplaceTheExpectedOnes)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 1);
    SpiceJob job = job_of("counted", divider_deck("echo \"HT 0 v=$&vb\"\necho \"HT 1 v=$&vb\"\n"), 2);
    job.transients = 13;
    job.count = [](const std::string& lines) { return static_cast<int>(std::count(lines.begin(), lines.end(), '\n')); };
    auto first = runner.run({job});
    auto second = runner.run({job});
    EXPECT_EQ(first[0].transients, 2);
    EXPECT_EQ(second[0].transients, 2);
    EXPECT_EQ(runner.counts().transients_started, 2);
    EXPECT_EQ(runner.counts().transients_cached, 2);
}

// taskset narrows the pool as it narrows nproc
TEST(DefaultWorkers, FollowTheAffinityMask)
{
    int all = default_workers();
    int narrowed = 0;
    std::thread probe([&] {
        cpu_set_t allowed;
        CPU_ZERO(&allowed);
        ASSERT_EQ(::sched_getaffinity(0, sizeof allowed, &allowed), 0);
        int first = 0;
        while (!CPU_ISSET(first, &allowed))
            ++first;
        cpu_set_t one;
        CPU_ZERO(&one);
        CPU_SET(first, &one);
        ASSERT_EQ(::sched_setaffinity(0, sizeof one, &one), 0);
        narrowed = default_workers();
    });
    probe.join();
    EXPECT_EQ(narrowed, 1);
    EXPECT_GE(all, narrowed);
}
