#include "path/views.hpp"

#include "kit/error.hpp"
#include "kit/verilog.hpp"

#include <cmath>
#include <cstdio>

namespace headtail {

namespace {

const std::string clock_port = "clk";

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

void check_pins(const FlopPins& pins, const std::string& what)
{
    for (const std::string* pin : {&pins.clock, &pins.data, &pins.output})
        check_identifier(*pin, what);
    for (const std::vector<std::string>* ties : {&pins.tie_high, &pins.tie_low})
        for (const std::string& pin : *ties)
            check_identifier(pin, what);
}

// Clock, data and tied pins of a flop, and its output where it has a net
std::string flop_instance(const std::string& cell, const std::string& instance, const FlopPins& pins,
                          const std::string& data_net, const std::string& output_net)
{
    std::string text = "  " + cell + " " + instance + " (" + connection(pins.clock, clock_port) + ", " +
                       connection(pins.data, data_net);
    for (const std::string& pin : pins.tie_high)
        text += ", " + connection(pin, "1'b1");
    for (const std::string& pin : pins.tie_low)
        text += ", " + connection(pin, "1'b0");
    if (!output_net.empty())
        text += ", " + connection(pins.output, output_net);
    return text + ");\n";
}

}  // namespace

void check_path_names(const std::vector<Path>& paths)
{
    std::vector<std::string> names;
    for (const Path& path : paths)
        names.push_back(path.name());
    check_names(names, "path");
}

std::string path_verilog(const std::string& module, const std::vector<Path>& paths)
{
    check_identifier(module, "module name");
    check_path_names(paths);
    for (const Path& path : paths) {
        for (const std::string* cell : {&path.launch, &path.driver, &path.capture})
            check_identifier(*cell, "cell of path " + path.name());
        check_pins(path.launch_pins, "launch pin of path " + path.name());
        check_pins(path.capture_pins, "capture pin of path " + path.name());
        check_identifier(path.driver_input, "driver pin of path " + path.name());
        check_identifier(path.driver_output, "driver pin of path " + path.name());
    }

    // Ports and nets
    std::string out = "module " + module + " (" + clock_port;
    for (const Path& path : paths)
        out += ", " + path.data_port();
    out += ");\n  input " + clock_port + ";\n";
    for (const Path& path : paths)
        out += "  input " + path.data_port() + ";\n";
    for (const Path& path : paths)
        out += "  wire " + path.launch_net() + ";\n  wire " + path.wire_net() + ";\n";

    // Launch flop, driver and capture flop of each path
    for (const Path& path : paths) {
        out += "\n" + flop_instance(path.launch, path.launch_instance(), path.launch_pins, path.data_port(),
                                    path.launch_net());
        out += "  " + path.driver + " " + path.driver_instance() + " (" +
               connection(path.driver_input, path.launch_net()) + ", " +
               connection(path.driver_output, path.wire_net()) + ");\n";
        out += flop_instance(path.capture, path.capture_instance(), path.capture_pins, path.wire_net(), "");
    }
    out += "endmodule\n";
    return out;
}

std::string path_sdc(const std::vector<Path>& paths, double clock_slew, double clock_period, double time_scale)
{
    check_path_names(paths);
    if (!(time_scale > 0) || !std::isfinite(time_scale))
        fail("the library time unit must be positive");
    if (!(clock_slew > 0) || !std::isfinite(clock_slew))
        fail("the clock slew of the paths must be positive");
    if (!(clock_period > 0) || !std::isfinite(clock_period))
        fail("the clock period of the paths must be positive");

    std::string out = "create_clock -name " + clock_port + " -period " + number(clock_period / time_scale) +
                      " [get_ports " + clock_port + "]\n";
    out += "set_clock_transition " + number(clock_slew / time_scale) + " [get_clocks " + clock_port + "]\n";
    for (const Path& path : paths)
        out += "set_input_delay 0 -clock " + clock_port + " [get_ports " + path.data_port() + "]\n";
    return out;
}

std::vector<WireNet> path_nets(const std::vector<Path>& paths)
{
    check_path_names(paths);
    std::vector<WireNet> nets;
    for (const Path& path : paths)
        if (!path.twin)
            nets.push_back(path_net(path));
    return nets;
}

}  // namespace headtail
