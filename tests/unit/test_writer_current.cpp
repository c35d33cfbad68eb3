#include "characterize/cell.hpp"
#include "characterize/combinational.hpp"
#include "kit/error.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"
#include "liberty/writer.hpp"

#include <gtest/gtest.h>

#include <limits>
#include <string>
#include <vector>

using namespace headtail;

namespace {

const std::vector<double> slews{20e-12, 80e-12};
const std::vector<double> loads{2e-15, 8e-15};

Table2D filled(double value)
{
    Table2D table(slews, loads);
    table.values.setConstant(value);
    return table;
}

// sg13g2_buf_4 on a 2 x 2 grid, with a triangle of current at every point
CellModel buffer()
{
    CellModel cell;
    cell.description = read_cell("cells/sg13g2_buf_4.toml");
    cell.area_um2 = 10;
    cell.leakage = {{"!A", 1e-9}};

    ArcModel arc;
    arc.arc = cell.description.arcs.at(0);
    arc.tables = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    arc.cell_rise = arc.cell_fall = filled(40e-12);
    arc.rise_transition = arc.fall_transition = filled(30e-12);
    arc.rise_power = arc.fall_power = filled(1e-15);
    for (double slew : slews)
        for (double load : loads)
            for (double sign : {1.0, -1.0}) {
                CurrentVector vector;
                vector.slew = slew;
                vector.load = load;
                vector.reference_time = 10e-12;
                vector.times = {10e-12, 30e-12, 50e-12};
                vector.currents = {0, sign * 1e-4, 0};
                vector.voltage_change = sign * 1.2;
                (sign > 0 ? arc.current_rise : arc.current_fall).push_back(vector);
            }
    cell.arcs = {arc};

    InputPinModel input;
    input.capacitance_rise = input.capacitance_fall = 2e-15;
    input.receiver_slews = slews;
    input.receiver_1_rise = input.receiver_2_rise = input.receiver_1_fall = input.receiver_2_fall = {2e-15, 2.1e-15};
    cell.inputs["A"] = input;
    return cell;
}

std::string written(const CellModel& cell)
{
    LibertyHeader header = read_liberty_header(open_kit("ihp-sg13g2").stdcell_liberty("typ_1p20V_25C"));
    return liberty_text({"headtail_typ_1p20V_25C", "unit test", "test", {}}, header, {cell});
}

std::string refusal(const CellModel& cell)
{
    try {
        written(cell);
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "the cell was written";
    return "";
}

// the message names the cell and the arc, and the point where one is at fault
void expect_named(const std::string& message, const std::string& point)
{
    EXPECT_NE(message.find("sg13g2_buf_4 A to X"), std::string::npos) << message;
    EXPECT_NE(message.find(point), std::string::npos) << message;
}

}  // namespace

TEST(WriterCurrent, WritesCcsGroups)
{
    std::string text = written(buffer());
    for (const char* group : {"output_current_rise", "output_current_fall", "voltage_map (VDD", "pg_pin",
                              "receiver_capacitance1_rise"})
        EXPECT_NE(text.find(group), std::string::npos) << group;
}

TEST(WriterCurrent, RefusesBrokenVectors)
{
    CellModel missing = buffer();
    missing.arcs[0].current_rise.pop_back();
    expect_named(refusal(missing), "3 current vectors for a 2 by 2 grid");

    // grid points are slew-major: slew 0.08 ns, load 0.008 pF is the last
    CellModel decreasing = buffer();
    decreasing.arcs[0].current_rise[3].times[2] = 25e-12;
    expect_named(refusal(decreasing), "slew 0.08, load 0.008");

    CellModel not_a_number = buffer();
    not_a_number.arcs[0].current_rise[2].currents[1] = std::numeric_limits<double>::quiet_NaN();
    expect_named(refusal(not_a_number), "slew 0.08, load 0.002");

    CellModel positive_fall = buffer();
    positive_fall.arcs[0].current_fall[0].currents[1] = 1e-4;
    expect_named(refusal(positive_fall), "output_current_fall at slew 0.02, load 0.002");

    CellModel moved = buffer();
    moved.arcs[0].current_rise[1].slew = 50e-12;
    expect_named(refusal(moved), "slew 0.02, load 0.008");
}
