#include "kit/error.hpp"
#include "report/bounds.hpp"
#include "report/listing.hpp"
#include "report/pending.hpp"
#include "stage/compare.hpp"
#include "stage/stage.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <algorithm>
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
    return {driver_delay, driver_slew, net_delay, receiver_slew, driver_delay + net_delay};
}

// ngspice reference: 100 ps driver delay and 40 ps slews, 1 ps of wire, so a 101 ps stage delay,
// on both edges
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

Stage named_stage(const std::string& name, const std::string& driver, const std::string& family, double length_um,
                  double input_slew)
{
    Stage stage;
    stage.name = name;
    stage.driver = driver;
    stage.wire.family = family;
    stage.wire.length_um = length_um;
    stage.input_slew = input_slew;
    return stage;
}

// A verdict of one driver, family and length, holding or not
StageVerdict verdict(const std::string& driver, const std::string& family, double length_um, bool holds)
{
    StageVerdict out;
    out.driver = driver;
    out.family = family;
    out.length_um = length_um;
    out.holds = holds;
    return out;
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
        "rise": {"driver_delay": 0.0602, "driver_slew": 0.02381, "net_delay": 0.00202, "receiver_slew": 0.0239, "stage_delay": 0.06222, "ccs": true},
        "fall": {"driver_delay": 0.06708, "driver_slew": 0.02336, "net_delay": 0.00223, "receiver_slew": 0.02342, "stage_delay": 0.06931, "ccs": false}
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
    EXPECT_DOUBLE_EQ(bounds.arrival.pct, 10);
    EXPECT_DOUBLE_EQ(bounds.arrival.floor, 0);
    EXPECT_EQ(bounds.delay_calculator, "dmp_ceff_elmore");
}

TEST(ReadBounds, MissingStageOrCalculatorThrows)
{
    TemporaryFolder folder;
    std::string spec = read_text("spec/bounds.toml");
    EXPECT_THROW(read_bounds(folder.write("a.toml", with(spec, "slew_ps = 2.0", ""))), Error);
    EXPECT_THROW(read_bounds(folder.write("b.toml", with(spec, "delay_calculator = \"dmp_ceff_elmore\"", ""))), Error);
    EXPECT_THROW(read_bounds(folder.write("c.toml", with(spec, "arrival_pct = 10.0", ""))), Error);
}

TEST(CompareStages, JustPastTheBoundMissesAndJustInsideHolds)
{
    // 5% of the 101 ps stage delay is 5.05 ps
    StaStageResults results{{"arnoldi", {{"s", matching()}}}};
    results["arnoldi"]["s"].rise.stage_delay = 106.06e-12;
    results["arnoldi"]["s"].fall.stage_delay = 96.04e-12;

    StageComparison comparison = compare_stages({reference("s")}, results, "arnoldi", delay_bound, slew_bound);
    EXPECT_EQ(comparison.figures.size(), 10u);
    EXPECT_FALSE(row_of(comparison, "rise", "stage_delay").holds());
    EXPECT_TRUE(row_of(comparison, "fall", "stage_delay").holds());
    EXPECT_DOUBLE_EQ(row_of(comparison, "rise", "stage_delay").allowed, 5.05e-12);
    EXPECT_NEAR(row_of(comparison, "fall", "stage_delay").error, -4.96e-12, 1e-18);
    EXPECT_FALSE(comparison.holds());
}

TEST(CompareStages, FloorTakesOverBelowFortyPicoseconds)
{
    // 5% of a 30 ps receiver slew is 1.5 ps, so the 2 ps floor decides
    StageTiming ngspice = reference("s");
    ngspice.rise.receiver_slew = ngspice.fall.receiver_slew = 30e-12;
    StaStageResults results{{"arnoldi", {{"s", matching()}}}};
    results["arnoldi"]["s"].rise.receiver_slew = 31.99e-12;
    results["arnoldi"]["s"].fall.receiver_slew = 27.99e-12;

    StageComparison comparison = compare_stages({ngspice}, results, "arnoldi", delay_bound, slew_bound);
    EXPECT_DOUBLE_EQ(row_of(comparison, "rise", "receiver_slew").allowed, 2e-12);
    EXPECT_TRUE(row_of(comparison, "rise", "receiver_slew").holds());
    EXPECT_FALSE(row_of(comparison, "fall", "receiver_slew").holds());
}

TEST(CompareStages, SplitAtTheDriverOutputIsNotGated)
{
    // the calculator moves 8 ps between driver and net delay and misreads the driver slew by 20 ps,
    // while the stage delay and receiver slew are right
    StaStageResults results{{"arnoldi", {{"s", matching()}}}};
    StaStage& stage = results["arnoldi"]["s"];
    stage.rise.driver_delay = 92e-12;
    stage.rise.net_delay = 9e-12;
    stage.fall.driver_slew = 60e-12;

    StageComparison comparison = compare_stages({reference("s")}, results, "arnoldi", delay_bound, slew_bound);
    EXPECT_TRUE(comparison.holds());
    EXPECT_FALSE(row_of(comparison, "rise", "net_delay").gated);
    EXPECT_FALSE(row_of(comparison, "fall", "driver_slew").gated);
    EXPECT_FALSE(row_of(comparison, "fall", "driver_slew").holds());
    EXPECT_TRUE(row_of(comparison, "fall", "receiver_slew").gated);
    EXPECT_EQ(comparison.worst.at.where.find("driver"), std::string::npos);
}

TEST(CompareStages, WorstByRatioInEitherOrder)
{
    // a has the larger error, b the larger share of its allowance
    StaStageResults results{{"arnoldi", {{"a", matching()}, {"b", matching()}}}};
    results["arnoldi"]["a"].rise.stage_delay = 104e-12;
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
                                        std::tuple{"c", "lowcap", 250.0}, std::tuple{"d", "metal5", 1000.0}})
        stages[name] = named_stage(name, "sg13g2_buf_4", family, length, 30e-12);
    StaStageResults results{{"arnoldi", {{"a", matching()}, {"b", matching()}, {"c", matching()}, {"d", matching()}}}};
    results["arnoldi"]["a"].rise.stage_delay = 102e-12;
    results["arnoldi"]["b"].fall.stage_delay = 102.5e-12;
    results["arnoldi"]["d"].rise.driver_slew = 43e-12;

    StageComparison comparison = compare_stages({reference("a"), reference("b"), reference("c"), reference("d")},
                                                results, "arnoldi", delay_bound, slew_bound);
    std::vector<GroupWorst> groups = worst_per_group(comparison, stages);
    ASSERT_EQ(groups.size(), 3u);
    EXPECT_EQ(groups[0].family, "lowcap");
    EXPECT_EQ(groups[1].family, "metal5");
    EXPECT_DOUBLE_EQ(groups[1].length_um, 250);
    EXPECT_EQ(groups[1].stage_delay.at.where, "b fall stage_delay");
    EXPECT_NEAR(groups[1].stage_delay.error, 1.5e-12, 1e-18);
    EXPECT_DOUBLE_EQ(groups[1].driver_slew.error, 0);
    EXPECT_DOUBLE_EQ(groups[2].length_um, 1000);
    EXPECT_NEAR(groups[2].driver_slew.error, 3e-12, 1e-18);

    stages.erase("d");
    EXPECT_THROW(worst_per_group(comparison, stages), Error);
}

TEST(StageVerdicts, WorstOverEdgesAndRampsInEitherOrder)
{
    // two ramps of one driver, family and length, and one other length
    std::map<std::string, Stage> stages{
        {"fast", named_stage("fast", "sg13g2_buf_8", "lowcap", 1000, 30e-12)},
        {"slow", named_stage("slow", "sg13g2_buf_8", "lowcap", 1000, 120e-12)},
        {"short", named_stage("short", "sg13g2_buf_8", "lowcap", 500, 30e-12)}};
    StaStageResults results{{"dmp_ceff_elmore", {{"fast", matching()}, {"slow", matching()}, {"short", matching()}}}};
    results["dmp_ceff_elmore"]["fast"].rise.receiver_slew = 43e-12;   // 1.5 of the bound
    results["dmp_ceff_elmore"]["slow"].fall.receiver_slew = 48e-12;   // 4.0 of the bound
    results["dmp_ceff_elmore"]["short"].fall.driver_slew = 80e-12;    // not gated

    for (const auto& ngspice : {std::vector<StageTiming>{reference("fast"), reference("slow"), reference("short")},
                                std::vector<StageTiming>{reference("short"), reference("slow"), reference("fast")}}) {
        StageComparison comparison =
            compare_stages(ngspice, results, "dmp_ceff_elmore", delay_bound, slew_bound);
        std::vector<StageVerdict> verdicts = stage_verdicts(comparison, stages);
        ASSERT_EQ(verdicts.size(), 2u);
        EXPECT_DOUBLE_EQ(verdicts[0].length_um, 500);
        EXPECT_TRUE(verdicts[0].holds);
        const StageVerdict& miss = verdicts[1];
        EXPECT_FALSE(miss.holds);
        EXPECT_EQ(miss.key(), "stage:sg13g2_buf_8/lowcap/1000um");
        EXPECT_EQ(miss.worst.stage, "slow");
        EXPECT_EQ(miss.worst.edge, "fall");
        EXPECT_EQ(miss.worst.figure, "receiver_slew");
        EXPECT_DOUBLE_EQ(miss.input_slew, 120e-12);
        EXPECT_EQ(miss.misses, (std::vector<std::string>{"receiver_slew/rise", "receiver_slew/fall"}));
        EXPECT_EQ(miss.reason("r1"),
                  "misses receiver_slew/rise receiver_slew/fall; worst: receiver slew, falling output, 120 ps input "
                  "edge, OpenSTA 48.00 ps against ngspice 40.00 ps, +8.00 ps (+20.0%) with 2.00 ps allowed (run r1)");
    }

    stages.erase("short");
    StageComparison comparison = compare_stages({reference("fast"), reference("slow"), reference("short")}, results,
                                                "dmp_ceff_elmore", delay_bound, slew_bound);
    EXPECT_THROW(stage_verdicts(comparison, stages), Error);
}

// A stage row names every figure and edge that misses, so a listed stage that misses on a figure its
// row does not name fails, and so does one that holds on a figure its row names.
TEST(StageVerdicts, RowNamesEveryMissingFigureAndEdge)
{
    std::map<std::string, Stage> stages{{"s", named_stage("s", "sg13g2_buf_8", "lowcap", 1000, 30e-12)}};
    StaStageResults results{{"dmp_ceff_elmore", {{"s", matching()}}}};
    results["dmp_ceff_elmore"]["s"].rise.stage_delay += 6e-12;   // delay rise, 1.19 of 5.05 ps
    results["dmp_ceff_elmore"]["s"].fall.receiver_slew = 45e-12;  // slew fall, 2.5 of the bound
    StageComparison comparison = compare_stages({reference("s")}, results, "dmp_ceff_elmore", delay_bound, slew_bound);
    std::vector<StageVerdict> verdicts = stage_verdicts(comparison, stages);
    ASSERT_EQ(verdicts.size(), 1u);
    JudgedItem item = verdicts[0].item("full-0123456789-20261223");
    EXPECT_FALSE(item.holds);
    EXPECT_EQ(item.misses, (std::vector<std::string>{"stage_delay/rise", "receiver_slew/fall"}));
    EXPECT_EQ(item.reason.substr(0, 42), "misses stage_delay/rise receiver_slew/fall");

    const std::string key = "stage:sg13g2_buf_8/lowcap/1000um  ";
    const std::string worst = "; worst: receiver slew, falling output (run full-0123456789-20261223)\n";
    auto check = [&](const std::string& named) {
        return check_listing({item}, parse_pending(key + "misses " + named + worst, "signoff/pending"), "stage",
                             stage_key_pattern, "signoff/pending");
    };

    ListingCheck slew_only = check("receiver_slew/fall");
    EXPECT_EQ(slew_only.failing, std::vector<std::string>{"stage:sg13g2_buf_8/lowcap/1000um"});
    ASSERT_EQ(slew_only.messages.size(), 1u);
    EXPECT_NE(slew_only.messages[0].find("misses stage_delay/rise, which its row does not name (an unlisted miss)"),
              std::string::npos)
        << slew_only.messages[0];

    ListingCheck both = check("stage_delay/rise receiver_slew/fall");
    EXPECT_TRUE(both.passes());
    EXPECT_EQ(both.listed_misses, 1);
    EXPECT_TRUE(check("receiver_slew/fall stage_delay/rise").passes());

    ListingCheck stale = check("stage_delay/rise stage_delay/fall receiver_slew/fall");
    EXPECT_EQ(stale.failing, std::vector<std::string>{"stage:sg13g2_buf_8/lowcap/1000um"});
    ASSERT_EQ(stale.messages.size(), 1u);
    EXPECT_NE(stale.messages[0].find("holds on stage_delay/fall, which its row names (a stale row)"),
              std::string::npos)
        << stale.messages[0];
}

TEST(StageVerdicts, PrimaFallbackFailsItsStage)
{
    std::map<std::string, Stage> stages{{"s", named_stage("s", "sg13g2_buf_4", "metal5", 250, 30e-12)}};
    StaStageResults results{{"prima", {{"s", matching()}}}};
    results["prima"]["s"].ccs_rise = false;
    StageComparison comparison = compare_stages({reference("s")}, results, "prima", delay_bound, slew_bound);
    std::vector<StageVerdict> verdicts = stage_verdicts(comparison, stages);
    ASSERT_EQ(verdicts.size(), 1u);
    EXPECT_FALSE(verdicts[0].holds);
    EXPECT_EQ(verdicts[0].misses, std::vector<std::string>{"ccs/rise"});
}

TEST(TrustLength, FirstMissAtTheLongestLength)
{
    std::vector<TrustLength> trust = trust_lengths({verdict("sg13g2_buf_4", "metal5", 1000, false),
                                                    verdict("sg13g2_buf_4", "metal5", 50, true),
                                                    verdict("sg13g2_buf_4", "metal5", 700, true)});
    ASSERT_EQ(trust.size(), 1u);
    EXPECT_DOUBLE_EQ(trust[0].length_um, 700);
    EXPECT_DOUBLE_EQ(trust[0].first_miss_um, 1000);
    EXPECT_TRUE(trust[0].holding_beyond.empty());
}

TEST(TrustLength, StopsAtTheFirstMissAndReportsLongerHoldingStages)
{
    // 700 um misses, 1000 um holds again
    for (bool reversed : {false, true}) {
        std::vector<StageVerdict> verdicts{verdict("sg13g2_buf_8", "lowcap", 50, true),
                                           verdict("sg13g2_buf_8", "lowcap", 500, true),
                                           verdict("sg13g2_buf_8", "lowcap", 700, false),
                                           verdict("sg13g2_buf_8", "lowcap", 1000, true)};
        if (reversed)
            std::reverse(verdicts.begin(), verdicts.end());
        std::vector<TrustLength> trust = trust_lengths(verdicts);
        ASSERT_EQ(trust.size(), 1u);
        EXPECT_DOUBLE_EQ(trust[0].length_um, 500);
        EXPECT_DOUBLE_EQ(trust[0].first_miss_um, 700);
        EXPECT_EQ(trust[0].holding_beyond, std::vector<double>{1000});
    }
}

TEST(TrustLength, NoneHoldsWhenTheShortestMisses)
{
    std::vector<TrustLength> trust = trust_lengths({verdict("sg13g2_buf_8", "lowcap", 100, true),
                                                    verdict("sg13g2_buf_8", "lowcap", 50, false),
                                                    verdict("sg13g2_buf_8", "metal5", 50, true)});
    ASSERT_EQ(trust.size(), 2u);
    EXPECT_EQ(trust[0].family, "lowcap");
    EXPECT_DOUBLE_EQ(trust[0].length_um, 0);
    EXPECT_DOUBLE_EQ(trust[0].first_miss_um, 50);
    EXPECT_EQ(trust[0].holding_beyond, std::vector<double>{100});
    EXPECT_EQ(trust[1].family, "metal5");
    EXPECT_DOUBLE_EQ(trust[1].length_um, 50);
    EXPECT_DOUBLE_EQ(trust[1].first_miss_um, 0);
}

TEST(TrustLength, EachDriverAndFamilyOnItsOwn)
{
    std::vector<TrustLength> trust = trust_lengths({verdict("sg13g2_buf_8", "metal5", 1000, false),
                                                    verdict("sg13g2_buf_4", "metal5", 1000, true),
                                                    verdict("sg13g2_buf_8", "metal5", 500, true),
                                                    verdict("sg13g2_buf_4", "metal5", 500, true)});
    ASSERT_EQ(trust.size(), 2u);
    EXPECT_EQ(trust[0].driver, "sg13g2_buf_4");
    EXPECT_DOUBLE_EQ(trust[0].length_um, 1000);
    EXPECT_EQ(trust[1].driver, "sg13g2_buf_8");
    EXPECT_DOUBLE_EQ(trust[1].length_um, 500);
}

TEST(ReadStageJson, FiguresInSecondsAndCcsFlags)
{
    TemporaryFolder folder;
    std::string path = folder.write("stages.json", prima_stage_json);
    StaStageResults results = read_stage_json(path, {"prima"}, {"buf_8_metal5_250um_30ps"});
    const StaStage& stage = results.at("prima").at("buf_8_metal5_250um_30ps");
    EXPECT_NEAR(stage.rise.driver_delay, 60.2e-12, 1e-18);
    EXPECT_NEAR(stage.fall.net_delay, 2.23e-12, 1e-18);
    EXPECT_NEAR(stage.fall.stage_delay, 69.31e-12, 1e-18);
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
    EXPECT_THROW(read_stage_json(folder.write("stage.json", with(prima_stage_json, "\"stage_delay\": 0.06222, ", "")),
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
