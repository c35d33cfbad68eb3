#include "plan/plan.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <set>
#include <toml++/toml.hpp>

namespace headtail {

namespace {

template <typename T>
T required(const toml::table& table, const std::string& key, const std::string& path)
{
    auto value = table.at_path(key).value<T>();
    if (!value)
        fail_at(path, 0, "plan key " + key + " is missing or of the wrong type");
    return *value;
}

double positive(const toml::table& table, const std::string& key, const std::string& path, double scale)
{
    double value = required<double>(table, key, path);
    if (!(value > 0))
        fail_at(path, 0, "plan key " + key + " must be positive");
    return value * scale;
}

std::vector<double> positive_list(const toml::table& table, const std::string& key, const std::string& path, double scale)
{
    const toml::array* list = table.at_path(key).as_array();
    if (list == nullptr || list->empty())
        fail_at(path, 0, "plan key " + key + " must be a list of positive numbers");
    std::vector<double> values;
    for (const toml::node& node : *list) {
        auto value = node.value<double>();
        if (!value || !(*value > 0))
            fail_at(path, static_cast<int>(node.source().begin.line), "plan key " + key + " must hold positive numbers");
        values.push_back(*value * scale);
    }
    return values;
}

std::vector<std::string> cell_list(const toml::table& table, const std::string& key, const Plan& plan,
                                   const std::string& path)
{
    const toml::array* list = table.at_path(key).as_array();
    if (list == nullptr || list->empty())
        fail_at(path, 0, "plan key " + key + " must be a list of cells of the plan");
    std::vector<std::string> names;
    for (const toml::node& node : *list) {
        auto name = node.value<std::string>();
        if (!name || std::find(plan.cells.begin(), plan.cells.end(), *name) == plan.cells.end())
            fail_at(path, static_cast<int>(node.source().begin.line), "plan key " + key + " must name cells of the plan");
        names.push_back(*name);
    }
    return names;
}

PathPlan read_path_plan(const toml::table& table, const Plan& plan, const std::string& path)
{
    PathPlan paths;
    paths.launch = cell_list(table, "paths.launch", plan, path);
    paths.capture = cell_list(table, "paths.capture", plan, path);
    paths.clock_slew = positive(table, "paths.clock_slew_ps", path, 1e-12);
    paths.clock_period = positive(table, "paths.clock_period_ns", path, 1e-9);
    paths.segments = static_cast<int>(required<int64_t>(table, "paths.segments", path));
    if (paths.segments < 1)
        fail_at(path, 0, "[paths] segments must be 1 or more");
    if (plan.pending.empty())
        fail_at(path, 0, "a plan with [paths] needs the pending list its path rows are checked against");

    // a fixed list, or drivers crossed with every family and length
    bool crossed = table.at_path("paths.drivers") || table.at_path("paths.lengths_um");
    const toml::array* list = table.at_path("paths.path").as_array();
    if ((list != nullptr) == crossed)
        fail_at(path, 0, "[paths] needs either drivers and lengths_um or a list of [[paths.path]], not both");
    if (crossed) {
        paths.drivers = cell_list(table, "paths.drivers", plan, path);
        paths.lengths_um = positive_list(table, "paths.lengths_um", path, 1);
        return paths;
    }
    for (const toml::node& node : *list) {
        const toml::table* entry = node.as_table();
        int line = static_cast<int>(node.source().begin.line);
        if (entry == nullptr)
            fail_at(path, line, "[[paths.path]] must be a table");
        PathEntry wired;
        wired.driver = required<std::string>(*entry, "driver", path);
        wired.family = required<std::string>(*entry, "family", path);
        wired.length_um = positive(*entry, "length_um", path, 1);
        if (std::find(plan.cells.begin(), plan.cells.end(), wired.driver) == plan.cells.end())
            fail_at(path, line, "path driver " + wired.driver + " is not a cell of the plan");
        wired.launch = (*entry)["launch"].value_or(std::string());
        wired.capture = (*entry)["capture"].value_or(std::string());
        for (const std::string* cell : {&wired.launch, &wired.capture})
            if (!cell->empty() && std::find(plan.cells.begin(), plan.cells.end(), *cell) == plan.cells.end())
                fail_at(path, line, "path flop " + *cell + " is not a cell of the plan");
        for (const PathEntry& other : paths.list)
            if (other.driver == wired.driver && other.family == wired.family && other.length_um == wired.length_um &&
                other.launch == wired.launch && other.capture == wired.capture)
                fail_at(path, line, "[[paths.path]] names the same flops, driver, family and length twice");
        paths.list.push_back(wired);
    }
    if (paths.list.empty())
        fail_at(path, 0, "[paths] lists no path");
    return paths;
}

// [library]: characterise every cell and take the sample of another plan, or characterise a sample
// of this plan's own and time with a committed library
Plan read_plan_at(const std::string& path, int depth);

LibraryPlan read_library_plan(const toml::table& table, const Plan& plan, const std::string& path, int depth)
{
    LibraryPlan library;
    std::string characterise = required<std::string>(table, "library.characterise", path);
    if (characterise != "cells" && characterise != "sample")
        fail_at(path, 0, "library.characterise must be cells or sample, not " + characterise);
    library.sample_only = characterise == "sample";
    bool own = static_cast<bool>(table.at_path("library.sample"));
    bool other = static_cast<bool>(table.at_path("library.sample_plan"));
    if (own == other)
        fail_at(path, 0, "[library] needs either a sample or a sample_plan, not both");
    if (own) {
        library.sample = cell_list(table, "library.sample", plan, path);
    } else {
        if (library.sample_only)
            fail_at(path, 0, "a plan that characterises its sample lists the sample itself");
        if (depth > 0)
            fail_at(path, 0, "a sample_plan must list its sample itself");
        std::string other_path = required<std::string>(table, "library.sample_plan", path);
        library.sample = read_plan_at(other_path, depth + 1).library.sample;
        for (const std::string& cell : library.sample)
            if (std::find(plan.cells.begin(), plan.cells.end(), cell) == plan.cells.end())
                fail_at(path, 0, "sample cell " + cell + " of " + other_path + " is not a cell of this plan");
    }
    std::set<std::string> seen(library.sample.begin(), library.sample.end());
    if (seen.size() != library.sample.size())
        fail_at(path, 0, "library.sample names a cell twice");
    if (table.at_path("library.timing")) {
        if (!library.sample_only)
            fail_at(path, 0, "only a plan that characterises its sample times with another library");
        library.timing_folder = required<std::string>(table, "library.timing", path);
    } else if (library.sample_only) {
        fail_at(path, 0, "a plan that characterises its sample needs library.timing, the committed whole library");
    }
    return library;
}

}  // namespace

std::string whole_library_path(const std::string& build, const std::string& corner)
{
    return build + "/lib/" + corner + "/headtail_" + corner + ".lib";
}

std::string sample_library_path(const std::string& build, const std::string& corner)
{
    return build + "/lib/sample/" + corner + "/headtail_" + corner + ".lib";
}

std::string timing_library_path(const Plan& plan, const std::string& build, const std::string& corner)
{
    if (plan.library.sample_only)
        return plan.library.timing_folder + "/headtail_" + corner + ".lib";
    return whole_library_path(build, corner);
}

namespace {

Plan read_plan_at(const std::string& path, int depth)
{
    toml::table table;
    try {
        table = toml::parse(read_text(path), path);
    } catch (const toml::parse_error& error) {
        fail_at(path, static_cast<int>(error.source().begin.line), std::string(error.description()));
    }
    Plan plan;
    plan.path = path;
    plan.name = required<std::string>(table, "name", path);
    plan.kit = required<std::string>(table, "kit", path);
    plan.families = required<std::string>(table, "families", path);
    plan.bounds = required<std::string>(table, "bounds", path);
    plan.pending = table["pending"].value_or(std::string());

    const toml::array* cells = table["cells"].as_array();
    if (cells == nullptr || cells->empty())
        fail_at(path, 0, "plan lists no cells");
    for (const toml::node& node : *cells) {
        auto name = node.value<std::string>();
        if (!name)
            fail_at(path, static_cast<int>(node.source().begin.line), "cells must be names");
        plan.cells.push_back(*name);
    }

    const toml::array* corners = table["corner"].as_array();
    if (corners == nullptr || corners->empty())
        fail_at(path, 0, "plan has no [[corner]]");
    for (const toml::node& node : *corners) {
        const toml::table* entry = node.as_table();
        Corner corner;
        corner.name = required<std::string>(*entry, "name", path);
        corner.mos_section = required<std::string>(*entry, "mos", path);
        plan.corners.push_back(corner);
    }

    const toml::array* lengths = table["lengths_um"].as_array();
    if (lengths == nullptr || lengths->empty())
        fail_at(path, 0, "plan has no lengths_um");
    for (const toml::node& node : *lengths) {
        auto length = node.value<double>();
        if (!length || *length <= 0)
            fail_at(path, static_cast<int>(node.source().begin.line), "wire lengths must be positive numbers");
        plan.lengths_um.push_back(*length);
    }

    GridSettings& grid = plan.grid;
    grid.slew_first = positive(table, "grid.slew_first_ps", path, 1e-12);
    grid.load_first = positive(table, "grid.load_first_ff", path, 1e-15);
    grid.ratio = positive(table, "grid.ratio", path, 1);
    grid.driver_input_slew_max = positive(table, "grid.driver_input_slew_max_ps", path, 1e-12);
    grid.capture_pin_max = positive(table, "grid.capture_pin_max_ff", path, 1e-15);
    grid.refine_passes = static_cast<int>(required<int64_t>(table, "grid.refine_passes", path));
    grid.points_per_deck = static_cast<int>(required<int64_t>(table, "grid.points_per_deck", path));
    grid.settle = positive(table, "grid.settle_ns", path, 1e-9);
    grid.capacitance_slew = positive(table, "grid.capacitance_slew_ps", path, 1e-12);
    grid.step_limit = positive(table, "grid.step_limit_ps", path, 1e-12);
    if (!(grid.step_limit > grid.fine_step))
        fail_at(path, 0, "grid.step_limit_ps must be above the fine step of the step check");
    grid.bisection_step_limit = positive(table, "grid.bisection_step_limit_ps", path, 1e-12);
    if (!(grid.bisection_step_limit > grid.fine_step))
        fail_at(path, 0, "grid.bisection_step_limit_ps must be above the fine step of the step check");
    grid.path_step_limit = positive(table, "grid.path_step_limit_ps", path, 1e-12);
    grid.path_step_agreement = positive(table, "grid.path_step_agreement_ps", path, 1e-12);
    grid.longest_wire_um = *std::max_element(plan.lengths_um.begin(), plan.lengths_um.end());
    if (table.contains("stages")) {
        StagePlan& stages = plan.stages;
        const toml::array* drivers = table.at_path("stages.drivers").as_array();
        if (drivers == nullptr || drivers->empty())
            fail_at(path, 0, "[stages] lists no drivers");
        for (const toml::node& node : *drivers) {
            auto name = node.value<std::string>();
            if (!name || std::find(plan.cells.begin(), plan.cells.end(), *name) == plan.cells.end())
                fail_at(path, static_cast<int>(node.source().begin.line), "a stage driver must be a cell of the plan");
            stages.drivers.push_back(*name);
        }
        stages.lengths_um = positive_list(table, "stages.lengths_um", path, 1);
        stages.input_slews = positive_list(table, "stages.input_slews_ps", path, 1e-12);
        stages.segments = static_cast<int>(required<int64_t>(table, "stages.segments", path));
        if (plan.pending.empty())
            fail_at(path, 0, "a plan with [stages] needs the pending list its stage rows are checked against");
        if (stages.segments < 1)
            fail_at(path, 0, "[stages] segments must be 1 or more");
    }

    if (table.contains("paths"))
        plan.paths = read_path_plan(table, plan, path);

    if (table.contains("input_edge")) {
        InputEdgePlan& edge = plan.input_edge;
        edge.launch = required<std::string>(table, "input_edge.launch", path);
        edge.receiver = required<std::string>(table, "input_edge.receiver", path);
        edge.pin = required<std::string>(table, "input_edge.pin", path);
        edge.clock_slew = positive(table, "input_edge.clock_slew_ps", path, 1e-12);
        edge.load = positive(table, "input_edge.load_ff", path, 1e-15);
        if (edge.launch.empty() || edge.receiver.empty() || edge.pin.empty())
            fail_at(path, 0, "[input_edge] needs a launch flop, a receiver and its pin");
    }

    grid.ccs_samples = static_cast<int>(required<int64_t>(table, "grid.ccs_samples", path));
    grid.ccs_window_samples = static_cast<int>(required<int64_t>(table, "grid.ccs_window_samples", path));
    if (grid.refine_passes < 0 || grid.points_per_deck < 1)
        fail_at(path, 0, "refine_passes must be 0 or more and points_per_deck 1 or more");
    if (grid.ccs_samples < 2 || grid.ccs_window_samples < 2 * grid.ccs_samples)
        fail_at(path, 0, "ccs_samples must be 2 or more, and ccs_window_samples at least twice ccs_samples");
    plan.library = read_library_plan(table, plan, path, depth);
    return plan;
}

}  // namespace

Plan read_plan(const std::string& path)
{
    return read_plan_at(path, 0);
}

}  // namespace headtail
