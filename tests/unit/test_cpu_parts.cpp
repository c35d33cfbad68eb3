// CPU time charged to the parts of a run, against the process's own count of its children.
#include "kit/kit.hpp"
#include "spice/runner.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <string>
#include <sys/resource.h>

using namespace headtail;

namespace {

double children_seconds()
{
    rusage usage{};
    ::getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// about a quarter of a second of shell arithmetic
void busy(const TemporaryFolder& folder)
{
    run_program({find_program("sh"), "-c", "i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done"},
                folder.path.string(), (folder.path / "busy.log").string(), {});
}

double charged(const std::string& part)
{
    auto parts = cpu_by_part();
    auto found = parts.find(part);
    return found == parts.end() ? 0 : found->second.seconds;
}

}  // namespace

TEST(CpuParts, ProgramTimeGoesToTheCallersPart)
{
    TemporaryFolder folder;
    double before = children_seconds();
    {
        CpuPart part("cpu test outer");
        busy(folder);
        double outer = children_seconds() - before;
        ASSERT_GT(outer, 0.05) << "the busy program took too little CPU to tell parts apart";

        // a nested part takes its own program and leaves the outer one alone
        double inner_before = children_seconds();
        {
            CpuPart nested("cpu test inner");
            busy(folder);
        }
        double inner = children_seconds() - inner_before;
        EXPECT_NEAR(charged("cpu test inner"), inner, 0.02 + 0.1 * inner);
        EXPECT_NEAR(charged("cpu test outer"), outer, 0.02 + 0.1 * outer);
        EXPECT_EQ(current_cpu_part(), "cpu test outer");
    }
    EXPECT_EQ(current_cpu_part(), "");

    // outside every part nothing is charged
    double outer = charged("cpu test outer"), inner = charged("cpu test inner");
    busy(folder);
    EXPECT_DOUBLE_EQ(charged("cpu test outer"), outer);
    EXPECT_DOUBLE_EQ(charged("cpu test inner"), inner);
    EXPECT_EQ(cpu_by_part().count(""), 0u);
    auto parts = cpu_by_part();
    EXPECT_GE(parts.at("cpu test outer").last, parts.at("cpu test outer").first);
}

TEST(CpuParts, DeckGoesToThePartThatHandedItOver)
{
    TemporaryFolder build;
    SpiceRunner runner(open_kit("ihp-sg13g2"), build.path.string(), 2);
    SpiceJob job;
    job.name = "ladder";
    job.deck = "* headtail cpu part ladder\n"
               "v1 a 0 pulse(0 1.2 0 1p 1p 1n 2n)\n"
               "r1 a b 1k\n"
               "c1 b 0 1p\n"
               ".control\n"
               "set num_threads=1\n"
               "tran 0.2p 20n\n"
               "echo \"HT 0 v=1\"\n"
               ".endc\n"
               ".end\n";
    job.points = 1;
    job.transients = 1;
    job.keys = {"v"};
    double before = children_seconds();
    {
        CpuPart part("cpu test decks");
        auto results = runner.run({job});
        ASSERT_TRUE(results[0].ok) << results[0].error;
    }
    double ngspice = children_seconds() - before;
    std::printf("ngspice took %.3f s of CPU, the part was charged %.3f s\n", ngspice, charged("cpu test decks"));
    ASSERT_GT(ngspice, 0.05) << "the deck took too little CPU to tell";
    EXPECT_NEAR(charged("cpu test decks"), ngspice, 0.05 + 0.1 * ngspice);
}
