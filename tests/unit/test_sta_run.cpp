// The OpenSTA run loop: a script's settings from the environment, and a failure on a non-zero exit,
// a warning or error line, and a missing or garbled JSON file.
#include "kit/error.hpp"
#include "sta/run.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <string>

using namespace headtail;

namespace {

// A script that prints extra, writes text to the file of TEST_JSON and exits with status
std::string script(const TemporaryFolder& folder, const std::string& name, const std::string& extra,
                   const std::string& text, int status)
{
    return folder.write(name, extra + "set out [open $env(TEST_JSON) w]\nputs $out {" + text +
                                  "}\nclose $out\nif {$env(TEST_GREETING) ne \"hello\"} { exit 3 }\nexit " +
                                  std::to_string(status) + "\n");
}

std::string run(const TemporaryFolder& folder, const std::string& file)
{
    return run_sta({file, "TEST", {{"GREETING", "hello"}}}, folder.path.string(), (folder.path / "out").string());
}

}  // namespace

TEST(StaRun, PassingScriptGivesItsJson)
{
    TemporaryFolder folder;
    std::string json = run(folder, script(folder, "good.tcl", "puts \"timing done\"\n", "{\"a\": 1}", 0));
    EXPECT_EQ(json, (folder.path / "out.json").string());
    EXPECT_EQ(read_text(json), "{\"a\": 1}\n");
}

TEST(StaRun, WarningExitOrBadJsonFails)
{
    TemporaryFolder folder;
    auto failure = [&](const std::string& file) {
        try {
            run(folder, file);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no failure");
    };
    EXPECT_NE(failure(script(folder, "warning.tcl", "puts \"Warning: a pin has no driver\"\n", "{}", 0))
                  .find("printed: Warning: a pin has no driver"),
              std::string::npos);
    EXPECT_NE(failure(script(folder, "error.tcl", "puts \"Error: no such net\"\n", "{}", 0))
                  .find("printed: Error: no such net"),
              std::string::npos);
    EXPECT_NE(failure(script(folder, "status.tcl", "", "{}", 1)).find("failed with status 1"), std::string::npos);
    std::string garbled = failure(script(folder, "garbled.tcl", "", "\"a\": 1", 0));
    EXPECT_NE(garbled.find("out.json"), std::string::npos) << garbled;
    EXPECT_EQ(failure(script(folder, "garbled.tcl", "", "\"a\": 1", 0)).find("status"), std::string::npos);
    std::string silent = failure(folder.write("silent.tcl", "exit 0\n"));
    EXPECT_NE(silent.find("out.json"), std::string::npos) << silent;
    EXPECT_NE(failure((folder.path / "absent.tcl").string()).find("no timing script"), std::string::npos);
}

TEST(StaRun, SignOffCalculatorMustBeTimed)
{
    EXPECT_NO_THROW(check_signoff_calculator("dmp_ceff_elmore", "spec/bounds.toml"));
    EXPECT_THROW(check_signoff_calculator("lumped_cap", "spec/bounds.toml"), Error);
    EXPECT_EQ(timed_calculators().size(), 5u);
}
