#include "path/sta.hpp"

#include "kit/error.hpp"
#include "kit/json.hpp"

namespace headtail {

namespace {

using json = nlohmann::json;

struct FigureField {
    const char* name;
    double PathFigures::*value;
};

const FigureField figure_fields[] = {
    {"arrival", &PathFigures::arrival},           {"launch_delay", &PathFigures::launch_delay},
    {"driver_stage", &PathFigures::driver_stage}, {"q_slew", &PathFigures::q_slew},
    {"d_slew", &PathFigures::d_slew},             {"driver_delay", &PathFigures::driver_delay},
    {"driver_slew", &PathFigures::driver_slew},   {"net_delay", &PathFigures::net_delay},
    {"setup_slack", &PathFigures::setup_slack},   {"setup_time", &PathFigures::setup_time},
    {"capture_edge", &PathFigures::capture_edge},
};

PathFigures read_edge(const json& entry, const std::string& where, double time_unit, int direction,
                      const std::string& path)
{
    PathFigures figures;
    for (const FigureField& field : figure_fields)
        figures.*field.value =
            json_finite(json_member(entry, field.name, where, path), where + " " + field.name, path) * time_unit;
    figures.q_direction = figures.driver_direction = figures.d_direction = direction;
    return figures;
}

const json& calculators_of(const json& document, const std::string& path, double& time_unit)
{
    time_unit = json_finite(json_member(document, "time_unit_s", "the path figures", path), "time_unit_s", path);
    if (!(time_unit > 0))
        fail_at(path, 0, "time_unit_s must be positive");
    return json_member(document, "calculators", "the path figures", path);
}

StaPathResults read_figures(const json& by_calculator, double time_unit, const std::vector<std::string>& calculators,
                            const std::vector<std::string>& paths, const std::string& path)
{
    StaPathResults results;
    for (const std::string& calculator : calculators) {
        const json& by_path = json_member(by_calculator, calculator, "calculators", path);
        for (const std::string& name : paths) {
            const json& entry = json_member(by_path, name, "calculator " + calculator, path);
            std::string where = calculator + " " + name;
            PathTiming& timing = results[calculator][name];
            timing.path = name;
            timing.rise = read_edge(json_member(entry, "rise", where, path), where + " rise", time_unit, 1, path);
            timing.fall = read_edge(json_member(entry, "fall", where, path), where + " fall", time_unit, -1, path);
        }
    }
    return results;
}

}  // namespace

StaPathResults read_path_json(const std::string& path)
{
    json document = read_json_file(path);
    double time_unit = 0;
    const json& by_calculator = calculators_of(document, path, time_unit);
    if (!by_calculator.is_object() || by_calculator.empty())
        fail_at(path, 0, "the path figures have no calculators");

    std::vector<std::string> calculators, paths;
    for (const auto& [calculator, by_path] : by_calculator.items()) {
        calculators.push_back(calculator);
        if (!by_path.is_object() || by_path.empty())
            fail_at(path, 0, "calculator " + calculator + " has no paths");
        if (paths.empty())
            for (const auto& entry : by_path.items())
                paths.push_back(entry.key());
        else if (by_path.size() != paths.size())
            fail_at(path, 0, "calculator " + calculator + " has " + std::to_string(by_path.size()) + " paths and " +
                                 calculators.front() + " has " + std::to_string(paths.size()));
    }
    return read_figures(by_calculator, time_unit, calculators, paths, path);
}

StaPathResults read_path_json(const std::string& path, const std::vector<std::string>& calculators,
                              const std::vector<std::string>& paths)
{
    if (calculators.empty() || paths.empty())
        fail("reading " + path + " needs at least one calculator and one path");
    json document = read_json_file(path);
    double time_unit = 0;
    const json& by_calculator = calculators_of(document, path, time_unit);
    return read_figures(by_calculator, time_unit, calculators, paths, path);
}

}  // namespace headtail
