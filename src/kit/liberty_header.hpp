// Reader for the library-level header of the kit's stdcell Liberty.
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace headtail {

struct OperatingConditions {
    std::string name;
    double process = 0;
    double temperature = 0;
    double voltage = 0;
};

struct LibertyHeader {
    std::string path;
    std::string library_name;
    // simple attributes in file order, values without quotes
    std::vector<std::pair<std::string, std::string>> attributes;
    std::string capacitive_load_unit;   // as written, for example "1,pf"
    OperatingConditions conditions;

    const std::string& value(const std::string& name) const;
    double number(const std::string& name) const;

    // SI size of one unit of each kind, from the unit attributes
    double time_scale() const;          // seconds
    double capacitance_scale() const;   // farads
    double voltage_scale() const;       // volts
    double current_scale() const;       // amperes
    double power_scale() const;         // watts (leakage_power_unit)
    double resistance_scale() const;    // ohms
    double energy_scale() const;        // joules (capacitance times voltage squared)

    double delay_threshold_rise() const { return number("input_threshold_pct_rise") / 100; }
    double delay_threshold_fall() const { return number("input_threshold_pct_fall") / 100; }
    double output_threshold_rise() const { return number("output_threshold_pct_rise") / 100; }
    double output_threshold_fall() const { return number("output_threshold_pct_fall") / 100; }
    double slew_lower_rise() const { return number("slew_lower_threshold_pct_rise") / 100; }
    double slew_upper_rise() const { return number("slew_upper_threshold_pct_rise") / 100; }
    double slew_lower_fall() const { return number("slew_lower_threshold_pct_fall") / 100; }
    double slew_upper_fall() const { return number("slew_upper_threshold_pct_fall") / 100; }
    double slew_derate() const { return number("slew_derate_from_library"); }

    std::map<std::string, int> lines;   // line of each attribute
};

// Reads up to the first cell group. A missing attribute or a garbled line is an error
// that names the file and line.
LibertyHeader read_liberty_header(const std::string& path);
LibertyHeader parse_liberty_header(const std::string& text, const std::string& path);

// "1ns" -> 1e-9 with the given base unit ("s"), refusing anything else
double parse_unit(const std::string& text, const std::string& base, const std::string& path, int line);

}  // namespace headtail
