// Error histograms of the gated path figures, per wire family and length.
// The samples come from a run's paths.csv under one delay calculator. Each family and length gets
// one histogram per figure, written as CSV and drawn by gnuplot as one picture per family with the
// lengths side by side.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace headtail {

// One gated figure of one path and launch edge; errors in seconds, OpenSTA less ngspice
struct ErrorSample {
    std::string family;     // "twin" for a zero-length path
    double length_um = 0;   // 0 for a twin
    std::string figure;
    double error = 0;
};

// The gated rows (gated yes or gate) of one calculator. A missing column, an unparsed number, a
// row of the wrong width or a file without a single row of the calculator fails.
std::vector<ErrorSample> read_error_samples(const std::string& path, const std::string& calculator);

struct Histogram {
    std::string family;
    double length_um = 0;
    std::string figure;
    std::vector<double> errors;   // in the order of the samples
    double first = 0;             // lower edge of the first bin, seconds
    double width = 0;
    std::vector<int> counts;      // one for each bin; empty when there is no error
    double median() const;        // fails on an empty histogram
    double worst() const;         // the error of largest magnitude, its sign kept; fails when empty
};

// Bins of the given width aligned on multiples of it, from the lowest error to the highest. An error
// on a bin edge goes to the bin above it. No errors give no bins.
void bin_errors(Histogram& histogram, double width);

// Histograms by family, then length, then figure in the order given; families and lengths with no
// sample are left out, and every figure of a present group gets a histogram, empty or not.
std::vector<Histogram> histograms_of(const std::vector<ErrorSample>& samples, const std::vector<std::string>& figures,
                                     double width);

// family,length_um,figure,bin_low_ps,bin_high_ps,count, one line for each bin
std::string histogram_csv(const std::vector<Histogram>& histograms);

// A gnuplot script that draws one PNG for each family from the CSV, with one column for each
// length and one row for each figure; returns the PNG path of each family.
std::string gnuplot_script(const std::vector<Histogram>& histograms, const std::string& csv_path,
                           const std::string& folder, std::map<std::string, std::string>& pictures);

// Markdown: a link to each family's picture, then the count, median and worst of every histogram
std::string histogram_report(const std::vector<Histogram>& histograms, const std::map<std::string, std::string>& pictures);

}  // namespace headtail
