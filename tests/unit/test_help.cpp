#include "kit/error.hpp"
#include "spice/runner.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>

using namespace headtail;
namespace fs = std::filesystem;

TEST(Help, NamesEveryCommandAndExitsCleanly)
{
    std::string binary = fs::absolute("build/headtail").string();
    ASSERT_TRUE(fs::is_regular_file(binary)) << binary;
    TemporaryFolder folder;
    for (const char* asking : {"--help", "-h", "help"}) {
        std::string log = (folder.path / "help.log").string();
        EXPECT_EQ(run_program({binary, asking}, folder.path.string(), log, {}), 0) << asking;
        std::string text = read_text(log);
        for (const char* command : {"run PLAN", "stages PLAN", "check-pending FILE",
                                   "map-check LIBERTY DESIGN --top NAME", "--build", "--jobs"})
            EXPECT_NE(text.find(command), std::string::npos) << asking << " leaves out " << command << ":\n" << text;
        EXPECT_NE(text.find("default " + std::to_string(default_workers())), std::string::npos) << text;
    }
}
