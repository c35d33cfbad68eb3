#include "stage/views.hpp"

#include "kit/error.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>

namespace headtail {

namespace {

bool identifier(const std::string& name)
{
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_'))
        return false;
    for (char c : name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return true;
}

void check_identifier(const std::string& name, const std::string& what)
{
    if (!identifier(name))
        fail(what + " '" + name + "' is not a Verilog identifier ([A-Za-z_][A-Za-z0-9_]*)");
}

std::string connection(const std::string& pin, const std::string& net)
{
    return "." + pin + "(" + net + ")";
}

}  // namespace

void check_stage_names(const std::vector<Stage>& stages)
{
    if (stages.empty())
        fail("no stages to write");
    std::set<std::string> seen;
    for (const Stage& stage : stages) {
        check_identifier(stage.name, "stage name");
        if (!seen.insert(stage.name).second)
            fail("stage " + stage.name + " appears twice");
    }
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
