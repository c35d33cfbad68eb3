#include "path/slack_bound.hpp"

#include "kit/error.hpp"

#include <cmath>
#include <cstdio>

namespace headtail {

SlackDerivation derive_slack(const Path& path, const std::string& edge, const PathFigures& sta,
                             const Table2D& setup_table, double clock_slew, const Bound& delay, const Bound& slew)
{
    std::string where = "slack bound on " + path.name() + " (" + edge + " launch)";
    for (double value : {sta.launch_delay, sta.driver_stage, sta.setup_time, sta.d_slew})
        if (!std::isfinite(value))
            fail(where + ": OpenSTA gives no launch stage, driver stage, setup time or capture-pin slew");
    SlackDerivation out;
    out.capture = path.capture;
    out.path = path.name();
    out.edge = edge;
    out.launch_delay = sta.launch_delay;
    out.driver_stage = sta.driver_stage;
    out.setup_time = sta.setup_time;
    out.d_slew = sta.d_slew;
    out.launch_term = delay.allowed(sta.launch_delay);
    out.driver_term = delay.allowed(sta.driver_stage);
    out.setup_term = delay.allowed(std::fabs(sta.setup_time));

    // slope over one picosecond each way, kept inside the table's slew index
    const std::vector<double>& index = setup_table.index_1;
    if (index.size() < 2)
        fail(where + ": the setup table has fewer than two slews");
    double step = 1e-12;
    double low = std::max(index.front(), sta.d_slew - step), high = std::min(index.back(), sta.d_slew + step);
    if (!(high > low))
        fail(where + ": the capture-pin slew lies outside the setup table");
    out.slope = std::fabs(setup_table.interpolate(high, clock_slew) - setup_table.interpolate(low, clock_slew)) /
                (high - low);
    out.slew_allowed = slew.allowed(sta.d_slew);
    out.slew_term = out.slope * out.slew_allowed;
    return out;
}

std::vector<SlackDerivation> derive_slack_bounds(const std::vector<Path>& paths,
                                                 const std::map<std::string, PathTiming>& sta,
                                                 const std::map<std::pair<std::string, std::string>, Table2D>& tables,
                                                 double clock_slew, const Bound& delay, const Bound& slew)
{
    // the longest wired path of each capture flop, by its later arrival
    std::vector<std::string> captures;
    std::map<std::string, const Path*> longest;
    std::map<std::string, double> arrival_of;
    for (const Path& path : paths) {
        if (path.twin)
            continue;
        auto timing = sta.find(path.name());
        if (timing == sta.end())
            fail("slack bound: OpenSTA timed no path " + path.name());
        double arrival = std::max(timing->second.rise.arrival, timing->second.fall.arrival);
        if (!longest.count(path.capture)) {
            captures.push_back(path.capture);
            longest[path.capture] = &path;
            arrival_of[path.capture] = arrival;
        } else if (arrival > arrival_of[path.capture]) {
            longest[path.capture] = &path;
            arrival_of[path.capture] = arrival;
        }
    }
    std::vector<SlackDerivation> out;
    for (const std::string& capture : captures) {
        const Path& path = *longest.at(capture);
        const PathTiming& timing = sta.at(path.name());
        std::vector<SlackDerivation> edges;
        for (const char* edge : {"rise", "fall"}) {
            auto table = tables.find({capture, edge});
            if (table == tables.end())
                fail("slack bound: no " + std::string(edge) + " setup table of " + capture);
            edges.push_back(derive_slack(path, edge, std::string(edge) == "rise" ? timing.rise : timing.fall,
                                         table->second, clock_slew, delay, slew));
        }
        out.push_back(edges[1].sum() > edges[0].sum() ? edges[1] : edges[0]);
    }
    return out;
}

std::string derivation_text(const SlackDerivation& d, double bound)
{
    char line[400];
    std::snprintf(line, sizeof line,
                  "slack bound of %s on %s (%s launch): launch stage %.2f of %.1f, driver stage %.2f of %.1f, setup "
                  "time %.2f of %.1f, slope %.3f ps/ps over %.2f ps of capture-pin slew %.2f, %.2f ps in all of the "
                  "%.0f ps bound",
                  d.capture.c_str(), d.path.c_str(), d.edge.c_str(), d.launch_term * 1e12, d.launch_delay * 1e12,
                  d.driver_term * 1e12, d.driver_stage * 1e12, d.setup_term * 1e12, d.setup_time * 1e12, d.slope,
                  d.slew_allowed * 1e12, d.slew_term * 1e12, d.sum() * 1e12, bound * 1e12);
    return line;
}

}  // namespace headtail
