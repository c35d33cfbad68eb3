#include "stage/stage.hpp"

#include <cstdio>

namespace headtail {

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

}  // namespace headtail
