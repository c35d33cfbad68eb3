#include "path/step.hpp"

#include "kit/error.hpp"

#include <cmath>
#include <utility>

namespace headtail {

std::vector<Path> step_check_paths(const std::vector<Path>& paths, const std::string& first_capture)
{
    std::vector<Path> chosen;
    for (const Path& path : paths)
        if (path.capture == first_capture)
            chosen.push_back(path);
    if (chosen.empty())
        fail("path step check: no path captures into " + first_capture);
    return chosen;
}

PathStepChange largest_path_step_change(const std::vector<std::string>& paths,
                                        const std::map<std::string, PathTiming>& coarse,
                                        const std::map<std::string, PathTiming>& fine)
{
    static const std::vector<std::pair<const char*, double PathFigures::*>> figures{
        {"arrival", &PathFigures::arrival},         {"launch_delay", &PathFigures::launch_delay},
        {"driver_stage", &PathFigures::driver_stage}, {"q_slew", &PathFigures::q_slew},
        {"d_slew", &PathFigures::d_slew},           {"driver_delay", &PathFigures::driver_delay},
        {"driver_slew", &PathFigures::driver_slew}, {"net_delay", &PathFigures::net_delay}};
    if (paths.empty())
        fail("path step check: no path to compare");
    PathStepChange largest;
    bool first = true;
    for (const std::string& name : paths) {
        auto before = coarse.find(name);
        auto after = fine.find(name);
        if (before == coarse.end() || after == fine.end())
            fail("path step check: path " + name + " has no figures at " +
                 (before == coarse.end() ? "the path step" : "half the path step"));
        for (const char* edge : {"rise", "fall"}) {
            const PathFigures& a = edge[0] == 'r' ? before->second.rise : before->second.fall;
            const PathFigures& b = edge[0] == 'r' ? after->second.rise : after->second.fall;
            for (const auto& [figure, field] : figures) {
                double change = b.*field - a.*field;
                if (!std::isfinite(change))
                    fail("path step check: " + std::string(figure) + " of path " + name + ", " + edge +
                         " launch, is not finite");
                if (first || std::fabs(change) > std::fabs(largest.change)) {
                    largest = {change, name, figure, edge};
                    first = false;
                }
            }
        }
    }
    return largest;
}

bool path_step_holds(const PathStepChange& largest, double agreement)
{
    return std::fabs(largest.change) <= agreement;
}

}  // namespace headtail
