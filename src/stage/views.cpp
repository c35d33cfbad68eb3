#include "stage/views.hpp"

#include "kit/error.hpp"
#include "kit/verilog.hpp"

#include <cmath>
#include <cstdio>

namespace headtail {

void check_stage_names(const std::vector<Stage>& stages)
{
    std::vector<std::string> names;
    for (const Stage& stage : stages)
        names.push_back(stage.name);
    check_names(names, "stage");
}

std::string stage_verilog(const std::string& module, const std::vector<Stage>& stages)
{
    check_identifier(module, "module name");
    check_stage_names(stages);
    for (const Stage& stage : stages) {
        for (const std::string* cell : {&stage.driver, &stage.receiver})
            check_identifier(*cell, "cell of stage " + stage.name);
        for (const std::string* pin : {&stage.driver_input, &stage.driver_output, &stage.receiver_pin,
                                       &stage.receiver_output})
            check_identifier(*pin, "pin of stage " + stage.name);
    }

    // Ports
    std::string ports;
    for (const Stage& stage : stages)
        ports += (ports.empty() ? "" : ", ") + stage.input_port() + ", " + stage.output_port();
    std::string out = "module " + module + " (" + ports + ");\n";
    for (const Stage& stage : stages)
        out += "  input " + stage.input_port() + ";\n  output " + stage.output_port() + ";\n";
    for (const Stage& stage : stages)
        out += "  wire " + stage.net() + ";\n";

    // Driver and receiver of each stage
    for (const Stage& stage : stages) {
        out += "\n  " + stage.driver + " " + stage.driver_instance() + " (" +
               connection(stage.driver_input, stage.input_port()) + ", " +
               connection(stage.driver_output, stage.net()) + ");\n";
        out += "  " + stage.receiver + " " + stage.receiver_instance() + " (" +
               connection(stage.receiver_pin, stage.net()) + ", " +
               connection(stage.receiver_output, stage.output_port()) + ");\n";
    }
    out += "endmodule\n";
    return out;
}

std::string stage_sdc(const std::vector<Stage>& stages, double time_scale)
{
    check_stage_names(stages);
    if (!(time_scale > 0))
        fail("the library time unit must be positive");
    std::string out;
    for (const Stage& stage : stages) {
        if (!std::isfinite(stage.input_slew) || stage.input_slew < 0)
            fail("stage " + stage.name + ": the input slew must be zero or positive");
        char slew[40];
        std::snprintf(slew, sizeof slew, "%.9g", stage.input_slew / time_scale);
        out += "set_input_transition " + std::string(slew) + " [get_ports " + stage.input_port() + "]\n";
    }
    return out;
}

}  // namespace headtail
