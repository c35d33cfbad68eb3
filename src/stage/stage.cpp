#include "stage/stage.hpp"

#include "report/listing.hpp"

#include <cstdio>

namespace headtail {

const char* const stage_key_pattern = "stage:[A-Za-z0-9_]+/[A-Za-z0-9_]+/[0-9]+(\\.[0-9]+)?um";

std::string stage_key(const std::string& driver, const std::string& family, double length_um)
{
    char length[40];
    std::snprintf(length, sizeof length, "%gum", length_um);
    return "stage:" + driver + "/" + family + "/" + length;
}

std::string Stage::key() const
{
    return stage_key(driver, wire.family, wire.length_um);
}

WireNet stage_net(const Stage& stage)
{
    return {stage.net(), {stage.driver_instance(), stage.driver_output}, {stage.receiver_instance(), stage.receiver_pin},
            stage.wire};
}

std::vector<Stage> plan_stages(const StagePlan& plan, const std::vector<WireFamily>& families)
{
    std::vector<Stage> stages;
    for (const std::string& driver : plan.drivers)
        for (const WireFamily& family : families)
            for (double slew : plan.input_slews)
                for (double length : plan.lengths_um) {
                    Stage stage;
                    stage.driver = driver;
                    stage.wire = ladder_of(family, length, plan.segments);
                    stage.input_slew = slew;
                    std::string cell = driver.compare(0, 7, "sg13g2_") == 0 ? driver.substr(7) : driver;
                    char name[160];
                    std::snprintf(name, sizeof name, "%s_%s_%gum_%gps", cell.c_str(), family.name.c_str(), length,
                                  slew * 1e12);
                    stage.name = name;
                    stages.push_back(stage);
                }
    return stages;
}

StageSelection select_stages(const std::vector<Stage>& stages, const std::set<std::string>& liberty_cells,
                             const std::string& corner, const std::set<std::string>& pending_keys)
{
    std::vector<std::pair<std::string, std::vector<std::string>>> items;
    for (const Stage& stage : stages)
        items.push_back({stage.key(), {stage.driver, stage.receiver}});
    CellSelection cells = select_by_cells(items, liberty_cells, corner, pending_keys, "stage");
    StageSelection selection;
    for (size_t n : cells.kept)
        selection.kept.push_back(stages[n]);
    selection.dropped = cells.dropped;
    selection.left_out = cells.left_out;
    selection.missing_rows = cells.missing_rows;
    return selection;
}

}  // namespace headtail
