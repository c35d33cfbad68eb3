#include "report/bounds.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <toml++/toml.hpp>

namespace headtail {

std::string picoseconds(double seconds)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.2f ps", seconds * 1e12);
    return buffer;
}

double Bound::allowed(double reference) const
{
    return std::max(pct / 100.0 * std::fabs(reference), floor);
}

bool Bound::holds(double model, double reference) const
{
    return std::fabs(model - reference) <= allowed(reference);
}

namespace {

double positive(const toml::table& table, const std::string& path, const char* group, const char* key)
{
    auto value = table[group][key].value<double>();
    if (!value)
        fail_at(path, 0, std::string("bound ") + group + "." + key + " is missing or not a number");
    if (!(*value > 0))
        fail_at(path, 0, std::string("bound ") + group + "." + key + " must be positive");
    return *value;
}

}  // namespace

Bounds read_bounds(const std::string& path)
{
    toml::table table;
    try {
        table = toml::parse(read_text(path), path);
    } catch (const toml::parse_error& error) {
        fail_at(path, static_cast<int>(error.source().begin.line), std::string(error.description()));
    }
    Bounds bounds;
    bounds.unseen = {positive(table, path, "liberty", "unseen_pct"), positive(table, path, "liberty", "unseen_ps") * 1e-12};
    bounds.constraint_unseen = {positive(table, path, "liberty", "constraint_unseen_pct"),
                                positive(table, path, "liberty", "constraint_unseen_ps") * 1e-12};
    bounds.kit_median_plain_pct = positive(table, path, "liberty", "kit_median_plain_pct");
    bounds.stage_delay = {positive(table, path, "stage", "delay_pct"), positive(table, path, "stage", "delay_ps") * 1e-12};
    bounds.stage_slew = {positive(table, path, "stage", "slew_pct"), positive(table, path, "stage", "slew_ps") * 1e-12};
    bounds.arrival = {positive(table, path, "path", "arrival_pct"), 0};
    bounds.setup_slack_flop = {0, positive(table, path, "setup_slack_ps", "flop") * 1e-12};
    auto calculator = table["sta"]["delay_calculator"].value<std::string>();
    if (!calculator || calculator->empty())
        fail_at(path, 0, "sta.delay_calculator is missing or not a name");
    bounds.delay_calculator = *calculator;
    return bounds;
}

Worst worst_of(const std::vector<Comparison>& comparisons, const Bound& bound)
{
    Worst worst;
    for (const Comparison& comparison : comparisons) {
        if (!std::isfinite(comparison.model) || !std::isfinite(comparison.reference))
            fail("comparison at " + comparison.where + " has no finite value");
        double error = std::fabs(comparison.model - comparison.reference);
        double allowed = bound.allowed(comparison.reference);
        double ratio = error / allowed;
        if (worst.empty || ratio > worst.ratio) {
            worst.empty = false;
            worst.error = error;
            worst.allowed = allowed;
            worst.ratio = ratio;
            worst.at = comparison;
        }
    }
    return worst;
}

}  // namespace headtail
