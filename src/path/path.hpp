// Register-to-register paths: a launch flop whose Q drives a buffer, the buffer's wire, and the D
// pin of a capture flop, all clocked by one ideal clock. The zero-length twin of a path has the
// same cells and no wire, and the wire delay is the path's arrival less its twin's. The same path
// list gives the Verilog, SDC and SPEF that OpenSTA reads and the ngspice decks.
#pragma once

#include "plan/cell.hpp"
#include "plan/plan.hpp"
#include "report/listing.hpp"
#include "wire/ladder.hpp"
#include "wire/spef.hpp"

#include <limits>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace headtail {

struct Path {
    std::string launch = "sg13g2_dfrbp_1";
    std::string driver;
    std::string capture = "sg13g2_dfrbp_1";
    FlopPins launch_pins, capture_pins;
    std::string driver_input = "A", driver_output = "X";
    bool twin = false;           // no wire: the driver output is the capture pin
    Ladder wire;                 // family and length; empty family and zero length for a twin

    // identifier-safe, for example dfrbp_1_buf_4_metal5_250um_dfrbp_1, or dfrbp_1_buf_4_twin_dfrbp_1
    std::string name() const;
    // pending-list key, for example path:sg13g2_dfrbp_1/sg13g2_buf_4/metal5/250um/sg13g2_dfrbp_1,
    // or path:sg13g2_dfrbp_1/sg13g2_buf_4/twin/sg13g2_dfrbp_1
    std::string key() const;
    // name of the twin of this path (itself for a twin)
    std::string twin_name() const;

    // instance, net and port names in the views
    std::string launch_instance() const { return "l_" + name(); }
    std::string driver_instance() const { return "d_" + name(); }
    std::string capture_instance() const { return "c_" + name(); }
    std::string data_port() const { return "in_" + name(); }   // the launch flop's D
    std::string launch_net() const { return "q_" + name(); }   // launch Q to driver input
    std::string wire_net() const { return "w_" + name(); }     // driver output to capture D
};

// Regular expression of a path key
extern const char* const path_key_pattern;

// The figures of one launch edge of a path, in seconds. The edge is that of the launch flop's Q,
// which is the driver's input; the driver is a buffer, so the capture pin moves the same way.
struct PathFigures {
    double arrival = 0;          // launch CLK 50% to capture D 50%
    double launch_delay = 0;     // launch CLK 50% to Q 50% (the launch stage)
    double driver_stage = 0;     // Q 50% to capture D 50% (the driver stage)
    double q_slew = 0;           // at Q, the driver input
    double d_slew = 0;           // at the capture pin
    double driver_delay = 0;     // Q 50% to driver output 50%
    double driver_slew = 0;      // at the driver output
    double net_delay = 0;        // driver output 50% to capture D 50%
    // Direction of the crossings at Q, the driver output and the capture pin, 1 rising and -1
    // falling. OpenSTA's figures always run the edge's way; an ngspice crossing against it is a
    // wrong value.
    int q_direction = 0, driver_direction = 0, d_direction = 0;

    // The setup check at the capture flop, NaN until it is found. OpenSTA's slack is the capture
    // edge less the setup time of the Liberty table less the arrival. In ngspice the capture edge
    // is the nominal one, one clock period after the launch edge, the setup time is the last
    // failing setup of the setup deck's bisection, and the slack is the capture edge less the
    // latest capture edge that fails (the setup deck's arrival plus that setup time).
    double setup_slack = std::numeric_limits<double>::quiet_NaN();
    double setup_time = std::numeric_limits<double>::quiet_NaN();
    double capture_edge = std::numeric_limits<double>::quiet_NaN();
};

struct PathTiming {
    std::string path;            // Path::name()
    PathFigures rise, fall;      // rising launch (Q rises) and falling launch
};

// Every launch, driver, family, length and capture of the plan's [paths], each wired path followed
// by nothing else; the twins come after the wired paths, one for each launch, driver and capture.
// Cells must have descriptions among cells.
std::vector<Path> plan_paths(const PathPlan& plan, const std::vector<WireFamily>& families,
                             const std::vector<CellDescription>& cells);

// Paths whose cells the written Liberty holds, and for each path left out the cell that is missing
// and its presence row (library:liberty:CELL/CORNER/present), which the pending list must hold.
struct PathSelection {
    std::vector<Path> kept;
    std::vector<std::string> dropped;             // one line for each path left out
    std::map<std::string, std::string> left_out;  // key of each path left out -> why
    std::vector<std::string> missing_rows;        // presence rows of missing cells that pending_keys lacks
};

PathSelection select_paths(const std::vector<Path>& paths, const std::set<std::string>& liberty_cells,
                           const std::string& corner, const std::set<std::string>& pending_keys);

// The wire of a wired path as a SPEF net, from the driver output to the capture pin. A twin has none.
WireNet path_net(const Path& path);

}  // namespace headtail
