#include "report/histogram.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

namespace headtail {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::string field;
    std::istringstream in(line);
    while (std::getline(in, field, ','))
        fields.push_back(field);
    if (!line.empty() && line.back() == ',')
        fields.push_back("");
    return fields;
}

double number(const std::string& text, const std::string& path, int line, const std::string& column)
{
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || !std::isfinite(value))
        fail_at(path, line, "column " + column + " holds no number: '" + text + "'");
    return value;
}

std::string length_label(double length_um)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g um", length_um);
    return text;
}

}  // namespace

std::vector<ErrorSample> read_error_samples(const std::string& path, const std::string& calculator)
{
    std::istringstream in(read_text(path));
    std::string line;
    if (!std::getline(in, line))
        fail_at(path, 1, "no header line");
    std::vector<std::string> header = split(line);
    std::map<std::string, size_t> column;
    for (size_t n = 0; n < header.size(); ++n)
        column[header[n]] = n;
    for (const char* name : {"calculator", "family", "length_um", "figure", "gated", "error_ps"})
        if (!column.count(name))
            fail_at(path, 1, std::string("no column ") + name);

    std::vector<ErrorSample> samples;
    int number_of_line = 1;
    while (std::getline(in, line)) {
        ++number_of_line;
        if (line.empty())
            continue;
        std::vector<std::string> fields = split(line);
        if (fields.size() != header.size())
            fail_at(path, number_of_line, "row has " + std::to_string(fields.size()) + " fields, the header " +
                                              std::to_string(header.size()));
        if (fields[column["calculator"]] != calculator)
            continue;
        const std::string& gated = fields[column["gated"]];
        if (gated != "yes" && gated != "no" && gated != "gate")
            fail_at(path, number_of_line, "gated is '" + gated + "', not yes, no or gate");
        if (gated == "no")
            continue;
        ErrorSample sample;
        sample.family = fields[column["family"]];
        sample.length_um = number(fields[column["length_um"]], path, number_of_line, "length_um");
        if (sample.family.empty()) {
            if (sample.length_um != 0)
                fail_at(path, number_of_line, "a row without family has a length");
            sample.family = "twin";
        }
        sample.figure = fields[column["figure"]];
        if (sample.figure.empty())
            fail_at(path, number_of_line, "row names no figure");
        sample.error = number(fields[column["error_ps"]], path, number_of_line, "error_ps") * 1e-12;
        samples.push_back(sample);
    }
    if (samples.empty())
        fail_at(path, 0, "no gated row under " + calculator);
    return samples;
}

double Histogram::median() const
{
    if (errors.empty())
        fail("histogram of " + family + " " + length_label(length_um) + " " + figure + " has no errors");
    std::vector<double> sorted = errors;
    std::sort(sorted.begin(), sorted.end());
    size_t n = sorted.size();
    return n % 2 ? sorted[n / 2] : (sorted[n / 2 - 1] + sorted[n / 2]) / 2;
}

double Histogram::worst() const
{
    if (errors.empty())
        fail("histogram of " + family + " " + length_label(length_um) + " " + figure + " has no errors");
    double worst = errors.front();
    for (double error : errors)
        if (std::fabs(error) > std::fabs(worst))
            worst = error;
    return worst;
}

void bin_errors(Histogram& histogram, double width)
{
    if (!(width > 0))
        fail("a histogram bin width must be positive");
    histogram.width = width;
    histogram.counts.clear();
    histogram.first = 0;
    if (histogram.errors.empty())
        return;
    auto [low, high] = std::minmax_element(histogram.errors.begin(), histogram.errors.end());
    long first = static_cast<long>(std::floor(*low / width + 1e-9));
    long last = static_cast<long>(std::floor(*high / width + 1e-9));
    histogram.first = first * width;
    histogram.counts.assign(static_cast<size_t>(last - first + 1), 0);
    for (double error : histogram.errors)
        ++histogram.counts[static_cast<size_t>(static_cast<long>(std::floor(error / width + 1e-9)) - first)];
}

std::vector<Histogram> histograms_of(const std::vector<ErrorSample>& samples, const std::vector<std::string>& figures,
                                     double width)
{
    std::map<std::pair<std::string, double>, std::map<std::string, std::vector<double>>> groups;
    std::set<std::string> known(figures.begin(), figures.end());
    for (const ErrorSample& sample : samples) {
        if (!known.count(sample.figure))
            fail("error sample of figure " + sample.figure + ", which the histograms do not know");
        groups[{sample.family, sample.length_um}][sample.figure].push_back(sample.error);
    }
    std::vector<Histogram> histograms;
    for (auto& [group, by_figure] : groups)
        for (const std::string& figure : figures) {
            Histogram histogram;
            histogram.family = group.first;
            histogram.length_um = group.second;
            histogram.figure = figure;
            histogram.errors = by_figure[figure];
            bin_errors(histogram, width);
            histograms.push_back(histogram);
        }
    return histograms;
}

std::string histogram_csv(const std::vector<Histogram>& histograms)
{
    std::ostringstream out;
    out << "family,length_um,figure,bin_low_ps,bin_high_ps,count\n";
    char line[200];
    for (const Histogram& histogram : histograms)
        for (size_t n = 0; n < histogram.counts.size(); ++n) {
            double low = histogram.first + n * histogram.width;
            std::snprintf(line, sizeof line, "%s,%g,%s,%.3f,%.3f,%d\n", histogram.family.c_str(), histogram.length_um,
                          histogram.figure.c_str(), low * 1e12, (low + histogram.width) * 1e12, histogram.counts[n]);
            out << line;
        }
    return out.str();
}

std::string gnuplot_script(const std::vector<Histogram>& histograms, const std::string& csv_path,
                           const std::string& folder, std::map<std::string, std::string>& pictures)
{
    std::map<std::string, std::vector<double>> lengths;
    std::vector<std::string> figures;
    for (const Histogram& histogram : histograms) {
        std::vector<double>& list = lengths[histogram.family];
        if (std::find(list.begin(), list.end(), histogram.length_um) == list.end())
            list.push_back(histogram.length_um);
        if (std::find(figures.begin(), figures.end(), histogram.figure) == figures.end())
            figures.push_back(histogram.figure);
    }

    std::ostringstream out;
    out << "# error histograms from " << csv_path << "\n"
        << "set datafile separator ','\n"
        << "set style fill solid 0.6\n"
        << "set boxwidth 0.9 relative\n"
        << "set yrange [0:*]\n"
        << "set ytics 1\n"
        << "unset key\n";
    int block = 0;
    for (const auto& [family, family_lengths] : lengths) {
        std::string picture = folder + "/histogram_" + family + ".png";
        pictures[family] = picture;
        out << "\nset terminal pngcairo size " << 260 * family_lengths.size() << "," << 180 * figures.size()
            << " font ',8' noenhanced\nset output '" << picture << "'\n"
            << "set multiplot layout " << figures.size() << "," << family_lengths.size() << " title '" << family
            << ": OpenSTA less ngspice, ps'\n";
        for (const std::string& figure : figures)
            for (double length : family_lengths) {
                const Histogram* found = nullptr;
                for (const Histogram& histogram : histograms)
                    if (histogram.family == family && histogram.length_um == length && histogram.figure == figure)
                        found = &histogram;
                out << "set title '" << figure << (family == "twin" ? "" : ", " + length_label(length)) << "'\n";
                if (found == nullptr || found->counts.empty()) {
                    // an empty panel keeps the layout of the lengths
                    out << "set xrange [-1:1]\nplot 0 with lines\n";
                    continue;
                }
                std::string name = "$bins" + std::to_string(block++);
                out << name << " << EOD\n";
                for (size_t n = 0; n < found->counts.size(); ++n)
                    out << (found->first + (n + 0.5) * found->width) * 1e12 << "," << found->counts[n] << "\n";
                double low = (found->first - found->width) * 1e12;
                double high = (found->first + (found->counts.size() + 1) * found->width) * 1e12;
                out << "EOD\nset xrange [" << low << ":" << high << "]\nplot " << name << " using 1:2 with boxes\n";
            }
        out << "unset multiplot\nset output\n";
    }
    return out.str();
}

std::string histogram_report(const std::vector<Histogram>& histograms, const std::map<std::string, std::string>& pictures)
{
    std::ostringstream out;
    for (const auto& [family, picture] : pictures)
        out << "![" << family << "](" << picture << ")\n";
    out << "\n| family | length | figure | count | median | worst |\n|---|---|---|---|---|---|\n";
    char line[200];
    for (const Histogram& histogram : histograms) {
        std::string length = histogram.family == "twin" ? "-" : length_label(histogram.length_um);
        if (histogram.errors.empty()) {
            out << "| " << histogram.family << " | " << length << " | " << histogram.figure << " | 0 | - | - |\n";
            continue;
        }
        std::snprintf(line, sizeof line, "| %s | %s | %s | %zu | %+.2f ps | %+.2f ps |\n", histogram.family.c_str(),
                      length.c_str(), histogram.figure.c_str(), histogram.errors.size(), histogram.median() * 1e12,
                      histogram.worst() * 1e12);
        out << line;
    }
    return out.str();
}

}  // namespace headtail
