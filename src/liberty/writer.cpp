#include "liberty/writer.hpp"

#include "kit/error.hpp"
#include "liberty/current.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <tuple>
#include <sstream>

namespace headtail {

namespace {

std::string number(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

std::string index_text(const std::vector<double>& values, double scale)
{
    std::string out;
    for (double value : values)
        out += (out.empty() ? "" : ", ") + number(value / scale);
    return "\"" + out + "\"";
}

struct Grid {
    std::vector<double> slews, loads;
    bool operator<(const Grid& other) const
    {
        return std::tie(slews, loads) < std::tie(other.slews, other.loads);
    }
};

void write_table(std::ostringstream& out, const std::string& group, const std::string& tmpl, const Table2D& table,
                 double scale_1, double scale_2, double value_scale, const std::string& indent,
                 const std::string& attribute = "")
{
    table.check_shape(group);
    out << indent << group << " (" << tmpl << ") {\n";
    if (!attribute.empty())
        out << indent << "  " << attribute << ";\n";
    out << indent << "  index_1 (" << index_text(table.index_1, scale_1) << ");\n";
    out << indent << "  index_2 (" << index_text(table.index_2, scale_2) << ");\n";
    out << indent << "  values ( \\\n";
    for (Eigen::Index r = 0; r < table.values.rows(); ++r) {
        out << indent << "    \"";
        for (Eigen::Index c = 0; c < table.values.cols(); ++c)
            out << (c ? ", " : "") << number(table.values(r, c) / value_scale);
        out << "\"" << (r + 1 < table.values.rows() ? ", \\\n" : " \\\n");
    }
    out << indent << "  );\n" << indent << "}\n";
}

// Setup, hold, recovery and removal of one pin, by timing type with both edges in one group, and
// its minimum pulse widths.
void write_constraints(std::ostringstream& out, const ConstraintModels& models, const std::string& pin,
                       const std::map<Grid, std::string>& constraint_grids,
                       const std::map<std::vector<double>, std::string>& pulse_grids, double time)
{
    std::vector<std::pair<std::string, std::string>> groups;   // timing type, related pin
    for (const ConstraintTable& table : models.tables) {
        std::pair<std::string, std::string> group{table.constraint.type, table.constraint.related};
        if (table.constraint.pin == pin && std::find(groups.begin(), groups.end(), group) == groups.end())
            groups.push_back(group);
    }
    for (const auto& [type, related] : groups) {
        out << "      timing () {\n"
            << "        related_pin : \"" << related << "\";\n"
            << "        timing_type : " << type << ";\n";
        for (const char* edge : {"rise_constraint", "fall_constraint"})
            for (const ConstraintTable& table : models.tables)
                if (table.constraint.pin == pin && table.constraint.type == type && table.edge == edge)
                    write_table(out, edge, constraint_grids.at({table.table.index_1, table.table.index_2}), table.table,
                                time, time, time, "        ");
        out << "      }\n";
    }

    bool any_pulse = false;
    for (const PulseTable& pulse : models.pulses)
        any_pulse = any_pulse || pulse.pulse.pin == pin;
    if (!any_pulse)
        return;
    out << "      timing () {\n"
        << "        related_pin : \"" << pin << "\";\n"
        << "        timing_type : min_pulse_width;\n";
    for (const char* edge : {"rise_constraint", "fall_constraint"})
        for (const PulseTable& pulse : models.pulses) {
            if (pulse.pulse.pin != pin || pulse.edge != edge)
                continue;
            out << "        " << edge << " (" << pulse_grids.at(pulse.slews) << ") {\n"
                << "          index_1 (" << index_text(pulse.slews, time) << ");\n"
                << "          values (\"";
            for (size_t i = 0; i < pulse.widths.size(); ++i)
                out << (i ? ", " : "") << number(pulse.widths[i] / time);
            out << "\");\n        }\n";
        }
    out << "      }\n";
}

// CCS vectors of one output edge, one per grid point in the order of the NLDM table.
void write_current(std::ostringstream& out, const std::string& group, const std::string& tmpl,
                   const std::vector<CurrentVector>& vectors, const Table2D& grid, bool rising, const std::string& where,
                   double time, double capacitance, double current)
{
    size_t rows = grid.index_1.size(), columns = grid.index_2.size();
    if (vectors.size() != rows * columns)
        fail(where + " " + group + ": " + std::to_string(vectors.size()) + " current vectors for a " + std::to_string(rows) +
             " by " + std::to_string(columns) + " grid");
    out << "        " << group << " () {\n";
    for (size_t i = 0; i < rows; ++i)
        for (size_t j = 0; j < columns; ++j) {
            const CurrentVector& vector = vectors[i * columns + j];
            std::string point = where + " " + group + " at slew " + number(grid.index_1[i] / time) + ", load " +
                                number(grid.index_2[j] / capacitance);
            if (vector.slew != grid.index_1[i] || vector.load != grid.index_2[j])
                fail(point + ": the current vector belongs to another grid point");
            check_current_vector(vector, rising, point);

            // the times as written must still increase
            std::string times;
            double previous = 0;
            for (size_t k = 0; k < vector.times.size(); ++k) {
                char text[40];
                std::snprintf(text, sizeof text, "%.9g", vector.times[k] / time);
                double written = std::strtod(text, nullptr);
                if (k > 0 && !(written > previous))
                    fail(point + ": the time of sample " + std::to_string(k) + " does not increase as written");
                previous = written;
                times += (k ? ", " : "") + std::string(text);
            }
            out << "          vector (" << tmpl << ") {\n"
                << "            reference_time : " << number(vector.reference_time / time) << ";\n"
                << "            index_1 (\"" << number(vector.slew / time) << "\");\n"
                << "            index_2 (\"" << number(vector.load / capacitance) << "\");\n"
                << "            index_3 (\"" << times << "\");\n"
                << "            values (" << index_text(vector.currents, current) << ");\n"
                << "          }\n";
        }
    out << "        }\n";
}

}  // namespace

std::string liberty_text(const LibraryInfo& info, const LibertyHeader& header, const std::vector<CellModel>& cells)
{
    double time = header.time_scale();
    double capacitance = header.capacitance_scale();
    double energy = header.energy_scale();
    double power = header.power_scale();

    std::ostringstream out;
    out << "/* Generated by " << info.generator << " (headtail-paths), run " << info.run << ".\n"
        << "   Every table comes from ngspice runs of the kit's plain SPICE netlists; the header\n"
        << "   copies the units, thresholds and operating conditions of " << header.library_name << ".\n";
    if (info.inputs)
        out << digest_lines(*info.inputs, "   ");
    else
        out << "   No input digest, because the run's inputs were not all committed or git could not tell.\n";
    out << "*/\n";
    out << "library (" << info.name << ") {\n";
    out << "  technology (cmos);\n";
    out << "  delay_model : " << header.value("delay_model") << ";\n";
    out << "  capacitive_load_unit (" << header.capacitive_load_unit << ");\n";
    for (const char* unit : {"current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit"})
        out << "  " << unit << " : \"" << header.value(unit) << "\";\n";
    for (const char* attribute :
         {"input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall", "output_threshold_pct_rise",
          "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
          "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "nom_process", "nom_temperature",
          "nom_voltage"})
        out << "  " << attribute << " : " << header.value(attribute) << ";\n";
    out << "  operating_conditions (" << header.conditions.name << ") {\n"
        << "    process : " << number(header.conditions.process) << ";\n"
        << "    temperature : " << number(header.conditions.temperature) << ";\n"
        << "    voltage : " << number(header.conditions.voltage) << ";\n"
        << "  }\n";
    out << "  default_operating_conditions : " << header.conditions.name << ";\n";
    out << "  voltage_map (VDD, " << number(header.conditions.voltage) << ");\n"
        << "  voltage_map (VSS, 0);\n";

    // one template per grid
    std::map<Grid, std::string> grids;
    for (const CellModel& cell : cells) {
        if (!cell.written())
            continue;
        for (const ArcModel& arc : cell.arcs) {
            Grid grid{arc.cell_rise.index_1, arc.cell_rise.index_2};
            if (!grids.count(grid)) {
                std::string name = "grid_" + std::to_string(grids.size() + 1) + "_" + std::to_string(grid.slews.size()) +
                                   "x" + std::to_string(grid.loads.size());
                grids[grid] = name;
            }
        }
    }
    // CCS templates of the grids whose arcs carry current vectors, and of the receiver indexes
    std::map<Grid, bool> current_grids;
    std::map<std::vector<double>, std::string> receiver_grids;
    for (const CellModel& cell : cells) {
        if (!cell.written())
            continue;
        for (const ArcModel& arc : cell.arcs)
            if (!arc.current_rise.empty() || !arc.current_fall.empty())
                current_grids[{arc.cell_rise.index_1, arc.cell_rise.index_2}] = true;
        for (const auto& [pin, input] : cell.inputs)
            if (!input.receiver_slews.empty() && !receiver_grids.count(input.receiver_slews))
                receiver_grids[input.receiver_slews] = "receiver_" + std::to_string(receiver_grids.size() + 1) + "_" +
                                                       std::to_string(input.receiver_slews.size());
    }
    for (const auto& [grid, used] : current_grids)
        out << "  output_current_template (current_" << grids.at(grid) << ") {\n"
            << "    variable_1 : input_net_transition;\n"
            << "    variable_2 : total_output_net_capacitance;\n"
            << "    variable_3 : time;\n"
            << "  }\n";
    for (const auto& [slews, name] : receiver_grids)
        out << "  lu_table_template (" << name << ") {\n"
            << "    variable_1 : input_net_transition;\n"
            << "    index_1 (" << index_text(slews, time) << ");\n"
            << "  }\n";
    for (const auto& [grid, name] : grids) {
        out << "  lu_table_template (delay_" << name << ") {\n"
            << "    variable_1 : input_net_transition;\n"
            << "    variable_2 : total_output_net_capacitance;\n"
            << "    index_1 (" << index_text(grid.slews, time) << ");\n"
            << "    index_2 (" << index_text(grid.loads, capacitance) << ");\n"
            << "  }\n";
        out << "  power_lut_template (power_" << name << ") {\n"
            << "    variable_1 : input_transition_time;\n"
            << "    variable_2 : total_output_net_capacitance;\n"
            << "    index_1 (" << index_text(grid.slews, time) << ");\n"
            << "    index_2 (" << index_text(grid.loads, capacitance) << ");\n"
            << "  }\n";
    }

    // one template per constraint index, and one per pulse-width index
    std::map<Grid, std::string> constraint_grids;
    std::map<std::vector<double>, std::string> pulse_grids;
    for (const CellModel& cell : cells) {
        if (!cell.written() || !cell.constraints)
            continue;
        for (const ConstraintTable& table : cell.constraints->tables) {
            Grid grid{table.table.index_1, table.table.index_2};
            if (!constraint_grids.count(grid))
                constraint_grids[grid] = "constraint_" + std::to_string(constraint_grids.size() + 1) + "_" +
                                         std::to_string(grid.slews.size()) + "x" + std::to_string(grid.loads.size());
        }
        for (const PulseTable& pulse : cell.constraints->pulses)
            if (!pulse_grids.count(pulse.slews))
                pulse_grids[pulse.slews] = "pulse_" + std::to_string(pulse_grids.size() + 1) + "_" +
                                           std::to_string(pulse.slews.size());
    }
    for (const auto& [grid, name] : constraint_grids)
        out << "  lu_table_template (" << name << ") {\n"
            << "    variable_1 : constrained_pin_transition;\n"
            << "    variable_2 : related_pin_transition;\n"
            << "    index_1 (" << index_text(grid.slews, time) << ");\n"
            << "    index_2 (" << index_text(grid.loads, time) << ");\n"
            << "  }\n";
    for (const auto& [slews, name] : pulse_grids)
        out << "  lu_table_template (" << name << ") {\n"
            << "    variable_1 : constrained_pin_transition;\n"
            << "    index_1 (" << index_text(slews, time) << ");\n"
            << "  }\n";

    // input edge of the shaped pins, its times against slew and share of the swing
    const Table2D& waveform = info.driver_waveform;
    bool shaped = !waveform.index_1.empty();
    if (shaped) {
        std::string name = "driver_waveform_" + std::to_string(waveform.index_1.size()) + "x" +
                           std::to_string(waveform.index_2.size());
        out << "  lu_table_template (" << name << ") {\n"
            << "    variable_1 : input_net_transition;\n"
            << "    variable_2 : normalized_voltage;\n"
            << "    index_1 (" << index_text(waveform.index_1, time) << ");\n"
            << "    index_2 (" << index_text(waveform.index_2, 1) << ");\n"
            << "  }\n";
        write_table(out, "normalized_driver_waveform", name, waveform, time, 1, time, "  ",
                    std::string("driver_waveform_name : \"") + driver_waveform_name + "\"");
    }

    for (const CellModel& cell : cells) {
        if (!cell.written())
            continue;
        const CellDescription& description = cell.description;
        out << "  cell (" << description.name << ") {\n";
        out << "    area : " << number(cell.area_um2) << ";\n";
        out << "    pg_pin (" << description.power << ") {\n      voltage_name : VDD;\n      pg_type : primary_power;\n    }\n"
            << "    pg_pin (" << description.ground << ") {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    }\n";
        double total = 0;
        for (const auto& [when, watts] : cell.leakage)
            total += watts;
        out << "    cell_leakage_power : " << number(total / cell.leakage.size() / power) << ";\n";
        for (const auto& [when, watts] : cell.leakage)
            out << "    leakage_power () {\n      value : " << number(watts / power) << ";\n      when : \"" << when
                << "\";\n    }\n";

        double max_transition = 0;
        for (const ArcModel& arc : cell.arcs)
            max_transition = std::max(max_transition, arc.cell_rise.index_1.back());
        if (description.ff) {
            const FlopGroup& ff = *description.ff;
            out << "    ff (" << ff.state << "," << ff.state_inverted << ") {\n";
            if (!ff.clear.empty())
                out << "      clear : \"" << ff.clear << "\";\n";
            if (!ff.preset.empty())
                out << "      preset : \"" << ff.preset << "\";\n";
            if (!ff.clear_preset_var1.empty())
                out << "      clear_preset_var1 : " << ff.clear_preset_var1 << ";\n"
                    << "      clear_preset_var2 : " << ff.clear_preset_var2 << ";\n";
            out << "      clocked_on : \"" << ff.clocked_on << "\";\n"
                << "      next_state : \"" << ff.next_state << "\";\n"
                << "    }\n";
        }

        for (const CellPin& pin : description.pins) {
            out << "    pin (" << pin.name << ") {\n";
            out << "      direction : " << pin.direction << ";\n";
            out << "      related_power_pin : " << description.power << ";\n"
                << "      related_ground_pin : " << description.ground << ";\n";
            if (pin.direction == "input") {
                auto input = cell.inputs.find(pin.name);
                if (input == cell.inputs.end())
                    fail(description.name + ": input " + pin.name + " has no measured capacitance");
                double rise = input->second.capacitance_rise, fall = input->second.capacitance_fall;
                if (pin.clock)
                    out << "      clock : true;\n";
                out << "      capacitance : " << number(std::max(rise, fall) / capacitance) << ";\n";
                out << "      rise_capacitance : " << number(rise / capacitance) << ";\n";
                out << "      fall_capacitance : " << number(fall / capacitance) << ";\n";
                out << "      max_transition : " << number(max_transition / time) << ";\n";
                int shaped_arcs = 0, ramp_arcs = 0;
                for (const ArcModel& arc : cell.arcs)
                    if (arc.arc.related == pin.name)
                        ++(arc.shaped_input ? shaped_arcs : ramp_arcs);
                if (shaped_arcs > 0 && ramp_arcs > 0)
                    fail(description.name + " pin " + pin.name + ": some arcs were characterised with the input "
                         "edge shape and some with a ramp");
                if (shaped_arcs > 0 && !shaped)
                    fail(description.name + " pin " + pin.name + ": its arcs have a shaped input edge, and the "
                         "library has no driver waveform");
                if (shaped_arcs > 0)
                    out << "      driver_waveform_rise : \"" << driver_waveform_name << "\";\n"
                        << "      driver_waveform_fall : \"" << driver_waveform_name << "\";\n";
                const InputPinModel& model = input->second;
                if (!model.receiver_slews.empty()) {
                    out << "      receiver_capacitance () {\n";
                    const std::string& tmpl = receiver_grids.at(model.receiver_slews);
                    for (const auto& [group, values] :
                         {std::pair<const char*, const std::vector<double>*>{"receiver_capacitance1_rise", &model.receiver_1_rise},
                          {"receiver_capacitance1_fall", &model.receiver_1_fall},
                          {"receiver_capacitance2_rise", &model.receiver_2_rise},
                          {"receiver_capacitance2_fall", &model.receiver_2_fall}}) {
                        if (values->size() != model.receiver_slews.size())
                            fail(description.name + " pin " + pin.name + ": " + group + " has " +
                                 std::to_string(values->size()) + " values for " +
                                 std::to_string(model.receiver_slews.size()) + " slews");
                        out << "        " << group << " (" << tmpl << ") {\n"
                            << "          index_1 (" << index_text(model.receiver_slews, time) << ");\n"
                            << "          values (" << index_text(*values, capacitance) << ");\n"
                            << "        }\n";
                    }
                    out << "      }\n";
                }
                if (cell.constraints)
                    write_constraints(out, *cell.constraints, pin.name, constraint_grids, pulse_grids, time);
                if (input->second.has_energy)
                    out << "      internal_power () {\n"
                        << "        rise_power (scalar) {\n          values (\"" << number(input->second.energy_rise / energy)
                        << "\");\n        }\n"
                        << "        fall_power (scalar) {\n          values (\"" << number(input->second.energy_fall / energy)
                        << "\");\n        }\n"
                        << "      }\n";
            } else {
                out << "      function : \"" << pin.function << "\";\n";
                double largest = 0;
                for (const ArcModel& arc : cell.arcs)
                    if (arc.arc.output == pin.name)
                        largest = std::max(largest, arc.cell_rise.index_2.back());
                out << "      max_capacitance : " << number(largest / capacitance) << ";\n";
                for (const ArcModel& arc : cell.arcs) {
                    if (arc.arc.output != pin.name)
                        continue;
                    const std::string& name = grids.at({arc.cell_rise.index_1, arc.cell_rise.index_2});
                    auto has = [&](const char* table) {
                        return std::find(arc.tables.begin(), arc.tables.end(), table) != arc.tables.end();
                    };
                    out << "      timing () {\n"
                        << "        related_pin : \"" << arc.arc.related << "\";\n"
                        << "        timing_sense : " << arc.arc.sense << ";\n"
                        << "        timing_type : " << arc.arc.type << ";\n";
                    if (!arc.arc.when.empty())
                        out << "        when : \"" << arc.arc.when << "\";\n";
                    if (has("cell_rise"))
                        write_table(out, "cell_rise", "delay_" + name, arc.cell_rise, time, capacitance, time, "        ");
                    if (has("rise_transition"))
                        write_table(out, "rise_transition", "delay_" + name, arc.rise_transition, time, capacitance, time, "        ");
                    if (has("cell_fall"))
                        write_table(out, "cell_fall", "delay_" + name, arc.cell_fall, time, capacitance, time, "        ");
                    if (has("fall_transition"))
                        write_table(out, "fall_transition", "delay_" + name, arc.fall_transition, time, capacitance, time, "        ");
                    std::string where = description.name + " " + arc.arc.related + " to " + arc.arc.output;
                    if (!arc.current_rise.empty())
                        write_current(out, "output_current_rise", "current_" + name, arc.current_rise, arc.cell_rise, true,
                                      where, time, capacitance, header.current_scale());
                    if (!arc.current_fall.empty())
                        write_current(out, "output_current_fall", "current_" + name, arc.current_fall, arc.cell_fall, false,
                                      where, time, capacitance, header.current_scale());
                    out << "      }\n";
                    out << "      internal_power () {\n"
                        << "        related_pin : \"" << arc.arc.related << "\";\n";
                    if (!arc.arc.when.empty())
                        out << "        when : \"" << arc.arc.when << "\";\n";
                    if (has("cell_rise"))
                        write_table(out, "rise_power", "power_" + name, arc.rise_power, time, capacitance, energy, "        ");
                    if (has("cell_fall"))
                        write_table(out, "fall_power", "power_" + name, arc.fall_power, time, capacitance, energy, "        ");
                    out << "      }\n";
                }
            }
            out << "    }\n";
        }
        out << "  }\n";
    }
    out << "}\n";
    return out.str();
}

}  // namespace headtail
