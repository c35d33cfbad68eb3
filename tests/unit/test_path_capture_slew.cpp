// Capture-pin slews of tests/cases/paths/capture_slew_step.txt at a 1 ps step against OpenSTA and
// the committed path rows
#include "characterize/cell.hpp"
#include "kit/error.hpp"
#include "path/deck.hpp"
#include "path/path.hpp"
#include "path/sta.hpp"
#include "path/views.hpp"
#include "plan/plan.hpp"
#include "report/pending.hpp"
#include "spice/runner.hpp"
#include "wire/family.hpp"
#include "wire/spef.hpp"

#include "temporary_folder.hpp"
#include "typical_setup.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using namespace headtail;
namespace fs = std::filesystem;

namespace {

struct SlewRow {
    std::string path;
    bool rising = false;
};

std::vector<SlewRow> slew_rows(const std::string& file)
{
    std::vector<SlewRow> rows;
    std::istringstream text(read_text(file));
    std::string line;
    for (int number = 1; std::getline(text, line); ++number) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        SlewRow row;
        std::string edge, rest;
        if (!(fields >> row.path >> edge) || (fields >> rest) || (edge != "rise" && edge != "fall"))
            fail(file + " line " + std::to_string(number) + " is not a path and a launch edge: " + line);
        row.rising = edge == "rise";
        rows.push_back(row);
    }
    if (rows.empty())
        fail(file + " lists no path");
    return rows;
}

// The figures that the row of a path key names before its worst figure, such as d_slew/fall
std::vector<std::string> listed_figures(const std::vector<PendingRow>& pending, const std::string& path)
{
    for (const PendingRow& row : pending) {
        if (row.key != path)
            continue;
        std::istringstream words(row.reason.substr(0, row.reason.find(';')));
        std::string word;
        std::vector<std::string> figures;
        words >> word;
        if (word != "misses")
            fail("signoff/pending row " + row.key + " does not start with misses");
        while (words >> word)
            figures.push_back(word);
        return figures;
    }
    return {};
}

}  // namespace

TEST(PathCaptureSlew, GarbledRowsFail)
{
    TemporaryFolder folder;
    for (const char* text : {"a/b/c/700um/d\n", "a/b/c/700um/d fall extra\n", "a/b/c/700um/d falling\n", "# none\n"})
        EXPECT_THROW(slew_rows(folder.write("rows.txt", text)), Error) << text;
    EXPECT_THROW(slew_rows((folder.path / "missing.txt").string()), Error);

    std::vector<PendingRow> pending{{"path:a/b", "misses q_slew/rise d_slew/fall; worst: x", 1},
                                    {"path:a/c", "stands; worst: x", 2}};
    EXPECT_EQ(listed_figures(pending, "path:a/b"), (std::vector<std::string>{"q_slew/rise", "d_slew/fall"}));
    EXPECT_TRUE(listed_figures(pending, "path:a/d").empty());
    EXPECT_THROW(listed_figures(pending, "path:a/c"), Error);
}

// Each path is timed in ngspice at a 1 ps step, where halving the step moves the capture-pin slew by
// a few hundredths of a picosecond, and by OpenSTA under the sign-off calculator with the committed
// library. Where that slew misses the stage bound, the path's row in signoff/pending must name it,
// and where it holds, the row must not.
TEST(PathCaptureSlew, SlewAtOneStepAgainstTheListedRow)
{
    CharacterizeSetup setup = typical_setup();
    setup.grid.path_step_limit = 1e-12;
    Plan plan = read_plan("plans/full.toml");
    std::vector<WireFamily> families = read_families(plan.families, setup.kit.tech_lef());
    std::vector<CellDescription> cells;
    for (const std::string& name : plan.cells)
        cells.push_back(read_cell("cells/" + name + ".toml"));
    std::map<std::string, Path> planned;
    for (const Path& path : plan_paths(plan.paths, families, cells))
        planned[path.key()] = path;

    std::vector<SlewRow> rows = slew_rows("tests/cases/paths/capture_slew_step.txt");
    std::vector<Path> paths;
    for (const SlewRow& row : rows) {
        auto found = planned.find("path:" + row.path);
        ASSERT_NE(found, planned.end()) << row.path << " is no path of plans/full.toml";
        paths.push_back(found->second);
    }

    // ngspice, one deck for each path
    TemporaryFolder folder;
    std::vector<SpiceJob> jobs;
    for (const Path& path : paths) {
        PointDecks decks = path_deck_jobs(setup, {path}, plan.paths.clock_slew, plan.paths.segments);
        ASSERT_NE(decks.jobs.at(0).deck.find("tran 1e-12"), std::string::npos) << "the deck does not print at 1 ps";
        jobs.push_back(decks.jobs.at(0));
    }
    SpiceRunner runner(setup.kit, folder.path.string(), 2);
    auto results = runner.run(jobs);

    // OpenSTA
    std::string names;
    for (const Path& path : paths)
        names += (names.empty() ? "" : " ") + path.name();
    std::string json = (folder.path / "paths.json").string();
    std::vector<std::pair<std::string, std::string>> environment{
        {"PATH_LIB", (fs::current_path() / "liberty/headtail_typ_1p20V_25C.lib").string()},
        {"PATH_VERILOG", folder.write("paths.v", path_verilog("paths", paths))},
        {"PATH_SDC", folder.write("paths.sdc", path_sdc(paths, plan.paths.clock_slew, plan.paths.clock_period, 1e-9))},
        {"PATH_SPEF", folder.write("paths.spef", spef_text("paths", path_nets(paths)))},
        {"PATH_TOP", "paths"},
        {"PATH_NAMES", names},
        {"PATH_JSON", json}};
    std::string log = (folder.path / "sta.log").string();
    int status = run_program({find_program("sta"), "-no_init", "-no_splash", "-exit",
                              (fs::current_path() / "sta/time_paths.tcl").string()},
                             folder.path.string(), log, environment);
    ASSERT_EQ(status, 0) << read_text(log);
    std::vector<std::string> list;
    for (const Path& path : paths)
        list.push_back(path.name());
    StaPathResults timed = read_path_json(json, {setup.bounds.delay_calculator}, list);

    std::vector<PendingRow> pending = read_pending("signoff/pending");
    for (size_t n = 0; n < rows.size(); ++n) {
        ASSERT_TRUE(results[n].ok) << jobs[n].name << " did not run: " << results[n].error;
        PathTiming spice = path_timing(results[n].points.at(0), setup.header, setup.vdd, paths[n], jobs[n].name);
        const PathTiming& sta = timed.at(setup.bounds.delay_calculator).at(paths[n].name());
        double reference = rows[n].rising ? spice.rise.d_slew : spice.fall.d_slew;
        double model = rows[n].rising ? sta.rise.d_slew : sta.fall.d_slew;
        bool misses = !setup.bounds.stage_slew.holds(model, reference);
        std::string figure = std::string("d_slew/") + (rows[n].rising ? "rise" : "fall");
        std::vector<std::string> listed = listed_figures(pending, paths[n].key());
        bool named = std::find(listed.begin(), listed.end(), figure) != listed.end();
        std::printf("%s %s: OpenSTA %.2f ps, ngspice %.2f ps at 1 ps, %+.2f ps with %.2f ps allowed, %s; the row %s it\n",
                    paths[n].key().c_str(), figure.c_str(), model * 1e12, reference * 1e12, (model - reference) * 1e12,
                    setup.bounds.stage_slew.allowed(reference) * 1e12, misses ? "misses" : "holds",
                    named ? "names" : "does not name");
        EXPECT_EQ(named, misses) << paths[n].key() << ": " << figure << (misses ? " misses" : " holds")
                                 << " at a 1 ps step, and its row in signoff/pending " << (named ? "names" : "does not name")
                                 << " it";
    }
    std::printf("transients %ld\n", runner.counts().transients_started);
}
