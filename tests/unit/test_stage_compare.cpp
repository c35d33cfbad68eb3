#include "kit/error.hpp"
#include "report/bounds.hpp"
#include "stage/compare.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <map>
#include <string>
#include <tuple>
#include <vector>

using namespace headtail;

namespace {

const Bound delay_bound{5, 2e-12};
const Bound slew_bound{5, 2e-12};

StageFigures figures(double driver_delay, double driver_slew, double net_delay, double receiver_slew)
{
    return {driver_delay, driver_slew, net_delay, receiver_slew};
}

// ngspice reference: 100 ps driver delay and 40 ps slews, 1 ps of wire, on both edges
StageTiming reference(const std::string& stage)
{
    StageFigures edge = figures(100e-12, 40e-12, 1e-12, 40e-12);
    return {stage, edge, edge};
}

StaStage matching(bool ccs = true)
{
    StaStage stage;
    stage.rise = stage.fall = figures(100e-12, 40e-12, 1e-12, 40e-12);
    stage.ccs_rise = stage.ccs_fall = ccs;
    return stage;
}

const FigureComparison& row_of(const StageComparison& comparison, const std::string& edge, const std::string& figure)
{
    for (const FigureComparison& row : comparison.figures)
        if (row.edge == edge && row.figure == figure)
            return row;
    fail("no row " + edge + " " + figure);
}

const char* const prima_stage_json = R"({
  "time_unit_s": 1e-09,
  "calculators": {
    "prima": {
      "buf_8_metal5_250um_30ps": {
        "rise": {"driver_delay": 0.0602, "driver_slew": 0.02381, "net_delay": 0.00202, "receiver_slew": 0.0239, "ccs": true},
        "fall": {"driver_delay": 0.06708, "driver_slew": 0.02336, "net_delay": 0.00223, "receiver_slew": 0.02342, "ccs": false}
      }
    }
  }
}
)";

std::string with(std::string text, const std::string& from, const std::string& to)
{
    return text.replace(text.find(from), from.size(), to);
}

}  // namespace

TEST(ReadBounds, StageBoundsAndSignOffCalculatorOfSpec)
{
    Bounds bounds = read_bounds("spec/bounds.toml");
    EXPECT_DOUBLE_EQ(bounds.stage_delay.pct, 5);
    EXPECT_DOUBLE_EQ(bounds.stage_delay.floor, 2e-12);
    EXPECT_DOUBLE_EQ(bounds.stage_slew.pct, 5);
    EXPECT_DOUBLE_EQ(bounds.stage_slew.floor, 2e-12);
    EXPECT_EQ(bounds.delay_calculator, "prima");
}

TEST(ReadBounds, MissingStageOrCalculatorThrows)
{
    TemporaryFolder folder;
    std::string spec = read_text("spec/bounds.toml");
    EXPECT_THROW(read_bounds(folder.write("a.toml", with(spec, "slew_ps = 2.0", ""))), Error);
    EXPECT_THROW(read_bounds(folder.write("b.toml", with(spec, "delay_calculator = \"prima\"", ""))), Error);
}

TEST(CompareStages, JustPastTheBoundMissesAndJustInsideHolds)
{
    StaStageResults results{{"arnoldi", {{"s", matching()}}}};
    results["arnoldi"]["s"].rise.driver_delay = 105.01e-12;
    results["arnoldi"]["s"].fall.driver_delay = 104.99e-12;

    StageComparison comparison = compare_stages({reference("s")}, results, "arnoldi", delay_bound, slew_bound);
    EXPECT_EQ(comparison.figures.size(), 8u);
    EXPECT_FALSE(row_of(comparison, "rise", "driver_delay").holds);
    EXPECT_TRUE(row_of(comparison, "fall", "driver_delay").holds);
    EXPECT_DOUBLE_EQ(row_of(comparison, "rise", "driver_delay").allowed, 5e-12);
    EXPECT_FALSE(comparison.holds());
}

TEST(CompareStages, FloorTakesOverBelowFortyPicoseconds)
{
    // 5% of 1 ps is 0.05 ps, so the 2 ps floor decides the net delay
    StaStageResults results{{"arnoldi", {{"s", matching()}}}};
    results["arnoldi"]["s"].rise.net_delay = 2.99e-12;
    results["arnoldi"]["s"].fall.net_delay = 3.01e-12;

    StageComparison comparison = compare_stages({reference("s")}, results, "arnoldi", delay_bound, slew_bound);
    EXPECT_DOUBLE_EQ(row_of(comparison, "rise", "net_delay").allowed, 2e-12);
    EXPECT_TRUE(row_of(comparison, "rise", "net_delay").holds);
    EXPECT_FALSE(row_of(comparison, "fall", "net_delay").holds);
}

TEST(CompareStages, WorstByRatioInEitherOrder)
{
    // a has the larger error, b the larger share of its allowance
    StaStageResults results{{"arnoldi", {{"a", matching()}, {"b", matching()}}}};
    results["arnoldi"]["a"].rise.driver_delay = 103e-12;
    results["arnoldi"]["b"].fall.receiver_slew = 41.5e-12;

    for (const auto& ngspice : {std::vector<StageTiming>{reference("a"), reference("b")},
                                std::vector<StageTiming>{reference("b"), reference("a")}}) {
        StageComparison comparison = compare_stages(ngspice, results, "arnoldi", delay_bound, slew_bound);
        EXPECT_EQ(comparison.worst.at.where, "b fall receiver_slew");
        EXPECT_NEAR(comparison.worst.ratio, 0.75, 1e-6);
        EXPECT_TRUE(comparison.holds());
    }
}

TEST(CompareStages, PrimaTableFallbackIsAMiss)
{
    StaStageResults results{{"prima", {{"s", matching()}}}};
    results["prima"]["s"].ccs_fall = false;

    StageComparison comparison = compare_stages({reference("s")}, results, "prima", delay_bound, slew_bound);
    EXPECT_TRUE(comparison.worst.holds());
    EXPECT_EQ(comparison.fallbacks, std::vector<std::string>{"s fall"});
    EXPECT_FALSE(comparison.holds());

    // other calculators carry no ccs flag
    results["ccs_ceff"]["s"] = matching(false);
    EXPECT_TRUE(compare_stages({reference("s")}, results, "ccs_ceff", delay_bound, slew_bound).holds());
}

TEST(CompareStages, MissingCalculatorOrStageThrows)
{
    StaStageResults results{{"prima", {{"s", matching()}}}};
    EXPECT_THROW(compare_stages({reference("s")}, results, "arnoldi", delay_bound, slew_bound), Error);
    EXPECT_THROW(compare_stages({reference("t")}, results, "prima", delay_bound, slew_bound), Error);
}

TEST(WorstPerGroup, FamilyAndLength)
{
    std::map<std::string, Stage> stages;
    for (auto [name, family, length] : {std::tuple{"a", "metal5", 250.0}, std::tuple{"b", "metal5", 250.0},
                                        std::tuple{"c", "lowcap", 250.0}, std::tuple{"d", "metal5", 1000.0}}) {
        Stage stage;
        stage.name = name;
        stage.wire.family = family;
        stage.wire.length_um = length;
        stages[name] = stage;
    }
    StaStageResults results{{"arnoldi", {{"a", matching()}, {"b", matching()}, {"c", matching()}, {"d", matching()}}}};
    results["arnoldi"]["a"].rise.net_delay = 2e-12;
    results["arnoldi"]["b"].fall.net_delay = 2.5e-12;
    results["arnoldi"]["d"].rise.driver_slew = 43e-12;

    StageComparison comparison = compare_stages({reference("a"), reference("b"), reference("c"), reference("d")},
                                                results, "arnoldi", delay_bound, slew_bound);
    std::vector<GroupWorst> groups = worst_per_group(comparison, stages);
    ASSERT_EQ(groups.size(), 3u);
    EXPECT_EQ(groups[0].family, "lowcap");
    EXPECT_EQ(groups[1].family, "metal5");
    EXPECT_DOUBLE_EQ(groups[1].length_um, 250);
    EXPECT_EQ(groups[1].net_delay.at.where, "b fall net_delay");
    EXPECT_NEAR(groups[1].net_delay.error, 1.5e-12, 1e-18);
    EXPECT_DOUBLE_EQ(groups[1].driver_slew.error, 0);
    EXPECT_DOUBLE_EQ(groups[2].length_um, 1000);
    EXPECT_NEAR(groups[2].driver_slew.error, 3e-12, 1e-18);

    stages.erase("d");
    EXPECT_THROW(worst_per_group(comparison, stages), Error);
}

TEST(ReadStageJson, FiguresInSecondsAndCcsFlags)
{
    TemporaryFolder folder;
    std::string path = folder.write("stages.json", prima_stage_json);
    StaStageResults results = read_stage_json(path, {"prima"}, {"buf_8_metal5_250um_30ps"});
    const StaStage& stage = results.at("prima").at("buf_8_metal5_250um_30ps");
    EXPECT_NEAR(stage.rise.driver_delay, 60.2e-12, 1e-18);
    EXPECT_NEAR(stage.fall.net_delay, 2.23e-12, 1e-18);
    EXPECT_TRUE(stage.ccs_rise);
    EXPECT_FALSE(stage.ccs_fall);
}

TEST(ReadStageJson, MissingOrBrokenPartsThrow)
{
    TemporaryFolder folder;
    std::vector<std::string> prima{"prima"};
    std::vector<std::string> stage{"buf_8_metal5_250um_30ps"};
    std::string good = folder.write("good.json", prima_stage_json);

    EXPECT_THROW(read_stage_json(good, {"prima", "arnoldi"}, stage), Error);
    EXPECT_THROW(read_stage_json(good, prima, {"buf_8_metal5_250um_30ps", "buf_8_metal5_500um_30ps"}), Error);
    EXPECT_THROW(read_stage_json(folder.write("figure.json", with(prima_stage_json, "\"net_delay\": 0.00223, ", "")),
                                 prima, stage),
                 Error);
    EXPECT_THROW(read_stage_json(folder.write("edge.json", with(prima_stage_json, "\"fall\"", "\"falling\"")), prima,
                                 stage),
                 Error);
    EXPECT_THROW(read_stage_json(folder.write("garbled.json", std::string(prima_stage_json).substr(0, 200)), prima,
                                 stage),
                 Error);
    EXPECT_THROW(read_stage_json(folder.write("text.json", with(prima_stage_json, "0.02381", "\"0.02381\"")), prima,
                                 stage),
                 Error);
    EXPECT_THROW(read_stage_json(folder.write("huge.json", with(prima_stage_json, "0.02381", "1e999")), prima, stage),
                 Error);
    EXPECT_THROW(read_stage_json((folder.path / "absent.json").string(), prima, stage), Error);

    try {
        read_stage_json(folder.write("unit.json", with(prima_stage_json, "\"time_unit_s\": 1e-09,", "")), prima, stage);
        FAIL() << "no time_unit_s passed";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("unit.json"), std::string::npos);
        EXPECT_NE(std::string(error.what()).find("time_unit_s"), std::string::npos);
    }
}
