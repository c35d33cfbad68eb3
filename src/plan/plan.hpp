// Plans under plans/: the cells, corners, grids and counts of one run.
#pragma once

#include <string>
#include <vector>

namespace headtail {

struct Corner {
    std::string name;          // typ_1p20V_25C, as the kit's Liberty names it
    std::string mos_section;   // section of cornerMOSlv.lib
};

struct GridSettings {
    double slew_first = 5e-12;
    double load_first = 0.5e-15;
    double ratio = 2;
    double driver_input_slew_max = 0;   // largest slew at a driver input
    double capture_pin_max = 0;         // allowance for the capture pin on the longest wire
    double longest_wire_um = 0;
    int refine_passes = 3;
    int points_per_deck = 16;
    double settle = 1.5e-9;
    double edge_start = 50e-12;
    double capacitance_slew = 40e-12;
    double fine_step = 1e-12;
    double step_limit = 4e-12;
    double bisection_step_limit = 4e-12;   // every transient of a constraint bisection
    double step_agreement = 0.5e-12;
    double path_step_limit = 1e-12;        // every transient of a path timing deck
    double path_step_agreement = 0.1e-12;  // largest change of a path figure at half that step
    int ccs_samples = 24;               // samples of each CCS current vector
    int ccs_window_samples = 200;       // dense samples of each transition they are picked from
};

// Wire stages of a run: every driver into every family at every length and input slew.
struct StagePlan {
    std::vector<std::string> drivers;
    std::vector<double> lengths_um;
    std::vector<double> input_slews;   // seconds
    int segments = 50;
    bool empty() const { return drivers.empty(); }
};

// One wired path of a fixed list; an empty launch or capture takes each of the plan's
struct PathEntry {
    std::string driver;
    std::string family;
    double length_um = 0;
    std::string launch, capture;
};

// Register-to-register paths of a run: every launch and capture flop with either every driver,
// family and length crossed, or a fixed list of drivers, families and lengths. Each wired path
// brings its zero-length twin.
struct PathPlan {
    std::vector<std::string> launch, capture;
    std::vector<std::string> drivers;
    std::vector<double> lengths_um;
    std::vector<PathEntry> list;       // used instead of drivers and lengths_um when given
    double clock_slew = 0;             // seconds, 20% to 80% of the ideal clock
    double clock_period = 0;           // seconds
    int segments = 50;
    bool empty() const { return launch.empty(); }
};

// Input edge of the combinational sweeps and the wire stages, the mean of the two edges of the state
// output of launch driving pin of receiver, whose output drives load. No launch means a ramp.
struct InputEdgePlan {
    std::string launch, receiver, pin;
    double clock_slew = 0;             // seconds, of the launch flop's clock ramp
    double load = 0;                   // farads
    bool empty() const { return launch.empty(); }
};

// What a run characterises and which library times its stages and paths. A run of every cell
// writes the whole library and the CI sample beside it; a run of the sample alone writes the sample
// and times with the committed whole library.
struct LibraryPlan {
    bool sample_only = false;
    std::vector<std::string> sample;   // the CI sample
    std::string timing_folder;         // the committed whole library, for a sample run
};

struct Plan {
    std::string path;
    std::string name;
    std::string kit;
    std::vector<std::string> cells;
    std::vector<Corner> corners;
    std::vector<double> lengths_um;
    std::string families;
    std::string bounds;
    std::string pending;               // the pending list that stage and path rows are checked against
    GridSettings grid;
    StagePlan stages;                  // none where the plan has no [stages]
    PathPlan paths;                    // none where the plan has no [paths]
    InputEdgePlan input_edge;          // a ramp where the plan has no [input_edge]
    LibraryPlan library;

    // the cells that a run characterises
    std::vector<std::string> characterised() const { return library.sample_only ? library.sample : cells; }
};

// Libraries of a corner: the whole one, the sample, and the one that the stages and paths are timed
// with, under the build folder
std::string whole_library_path(const std::string& build, const std::string& corner);
std::string sample_library_path(const std::string& build, const std::string& corner);
std::string timing_library_path(const Plan& plan, const std::string& build, const std::string& corner);

Plan read_plan(const std::string& path);

}  // namespace headtail
