// Error histograms per wire family and length: bins, counts, the CSV reader and the gnuplot picture.
#include "kit/error.hpp"
#include "report/histogram.hpp"
#include "spice/runner.hpp"
#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <filesystem>

using namespace headtail;
namespace fs = std::filesystem;

namespace {

const std::string header = "calculator,path,launch,driver,family,length_um,capture,edge,figure,gated,sta_ps,ngspice_ps,"
                           "error_ps,allowed_ps,direction,holds\n";

std::string row(const std::string& calculator, const std::string& family, double length, const std::string& figure,
                const std::string& gated, double error_ps)
{
    char text[300];
    std::snprintf(text, sizeof text, "%s,p,sg13g2_dfrbp_1,sg13g2_buf_4,%s,%g,sg13g2_dfrbp_1,rise,%s,%s,1,1,%g,2,right,yes\n",
                  calculator.c_str(), family.c_str(), length, figure.c_str(), gated.c_str(), error_ps);
    return text;
}

}  // namespace

TEST(Histogram, BinsAndCountsOfKnownErrors)
{
    Histogram histogram;
    histogram.errors = {-1.2e-12, -0.1e-12, 0.0, 0.4e-12, 0.5e-12, 2.3e-12};
    bin_errors(histogram, 0.5e-12);
    EXPECT_NEAR(histogram.first, -1.5e-12, 1e-18);
    // bins from -1.5 to 2.5 ps; 0.5 ps sits on an edge and goes to the bin above
    EXPECT_EQ(histogram.counts, (std::vector<int>{1, 0, 1, 2, 1, 0, 0, 1}));
    EXPECT_NEAR(histogram.median(), 0.2e-12, 1e-18);
    EXPECT_NEAR(histogram.worst(), 2.3e-12, 1e-18);

    // the worst keeps its sign, in either order
    Histogram negative;
    negative.errors = {1.0e-12, -3.0e-12};
    EXPECT_NEAR(negative.worst(), -3.0e-12, 1e-18);
    negative.errors = {-3.0e-12, 1.0e-12};
    EXPECT_NEAR(negative.worst(), -3.0e-12, 1e-18);
    EXPECT_THROW(bin_errors(negative, 0), Error);
}

TEST(Histogram, EmptyFigureHasNoBinsAndNoMedian)
{
    std::vector<ErrorSample> samples{{"metal5", 250, "arrival", 1e-12}, {"twin", 0, "arrival", -1e-12}};
    std::vector<Histogram> histograms = histograms_of(samples, {"arrival", "wire_delay"}, 0.5e-12);
    ASSERT_EQ(histograms.size(), 4u);
    EXPECT_EQ(histograms[0].family, "metal5");
    EXPECT_EQ(histograms[1].figure, "wire_delay");
    EXPECT_TRUE(histograms[1].counts.empty());
    EXPECT_THROW(histograms[1].median(), Error);
    EXPECT_EQ(histograms[2].family, "twin");
    EXPECT_THROW(histograms_of({{"metal5", 250, "unknown", 0}}, {"arrival"}, 0.5e-12), Error);
    EXPECT_EQ(histogram_csv(histograms),
              "family,length_um,figure,bin_low_ps,bin_high_ps,count\n"
              "metal5,250,arrival,1.000,1.500,1\n"
              "twin,0,arrival,-1.000,-0.500,1\n");
}

TEST(Histogram, ReadsTheGatedRowsOfOneCalculator)
{
    TemporaryFolder folder;
    std::string csv = folder.write("paths.csv", header + row("dmp_ceff_elmore", "metal5", 250, "arrival", "gate", 1.5) +
                                                    row("dmp_ceff_elmore", "metal5", 250, "driver_delay", "no", 9) +
                                                    row("dmp_ceff_elmore", "", 0, "q_slew", "yes", -2.25) +
                                                    row("arnoldi", "metal5", 250, "arrival", "gate", 7));
    std::vector<ErrorSample> samples = read_error_samples(csv, "dmp_ceff_elmore");
    ASSERT_EQ(samples.size(), 2u);
    EXPECT_EQ(samples[0].figure, "arrival");
    EXPECT_NEAR(samples[0].error, 1.5e-12, 1e-18);
    EXPECT_EQ(samples[1].family, "twin");
    EXPECT_NEAR(samples[1].error, -2.25e-12, 1e-18);

    // garbled inputs fail
    EXPECT_THROW(read_error_samples(csv, "prima"), Error);
    EXPECT_THROW(read_error_samples(folder.write("cut.csv", header + "dmp_ceff_elmore,p,x\n"), "dmp_ceff_elmore"), Error);
    std::string text = row("dmp_ceff_elmore", "metal5", 250, "arrival", "gate", 1.5);
    text.replace(text.find(",1.5,"), 5, ",x.5,");
    EXPECT_THROW(read_error_samples(folder.write("text.csv", header + text), "dmp_ceff_elmore"), Error);
    EXPECT_THROW(read_error_samples(folder.write("gated.csv", header + row("dmp_ceff_elmore", "metal5", 250, "arrival",
                                                                           "maybe", 1.5)),
                                    "dmp_ceff_elmore"),
                 Error);
    EXPECT_THROW(read_error_samples(folder.write("header.csv", "calculator,figure\n"), "dmp_ceff_elmore"), Error);
    EXPECT_THROW(read_error_samples((folder.path / "none.csv").string(), "dmp_ceff_elmore"), Error);
}

TEST(Histogram, GnuplotDrawsOnePicturePerFamily)
{
    std::vector<ErrorSample> samples{{"metal5", 250, "arrival", 1e-12}, {"metal5", 1000, "arrival", -2e-12},
                                     {"metal5", 1000, "arrival", -2.2e-12}, {"twin", 0, "arrival", 0.3e-12}};
    std::vector<Histogram> histograms = histograms_of(samples, {"arrival", "wire_delay"}, 0.5e-12);
    TemporaryFolder folder;
    std::map<std::string, std::string> pictures;
    std::string script = folder.write("histograms.gp",
                                      gnuplot_script(histograms, "histograms.csv", folder.path.string(), pictures));
    ASSERT_EQ(pictures.size(), 2u);
    std::string log = (folder.path / "gnuplot.log").string();
    ASSERT_EQ(run_program({find_program("gnuplot"), script}, folder.path.string(), log, {}), 0) << read_text(log);
    for (const auto& [family, picture] : pictures) {
        ASSERT_TRUE(fs::exists(picture)) << family;
        EXPECT_GT(fs::file_size(picture), 1000u) << family;
    }
}

TEST(Histogram, ReportGivesCountMedianAndWorst)
{
    std::vector<ErrorSample> samples{{"metal5", 250, "arrival", 1e-12}, {"metal5", 250, "arrival", -3e-12},
                                     {"metal5", 250, "arrival", 2e-12}};
    std::vector<Histogram> histograms = histograms_of(samples, {"arrival", "wire_delay"}, 0.5e-12);
    std::string report = histogram_report(histograms, {{"metal5", "./histogram_metal5.png"}});
    EXPECT_NE(report.find("![metal5](./histogram_metal5.png)"), std::string::npos) << report;
    EXPECT_NE(report.find("| metal5 | 250 um | arrival | 3 | +1.00 ps | -3.00 ps |"), std::string::npos) << report;
    EXPECT_NE(report.find("| metal5 | 250 um | wire_delay | 0 | - | - |"), std::string::npos) << report;
}
