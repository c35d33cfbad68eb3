// The Yosys mapping check. Yosys maps a small design of ours to a Liberty with dfflibmap and
// abc, using the script template yosys/map.ys, and writes the netlist as JSON after each step.
// The check passes only when Yosys finished without an error and the final netlist holds at least
// one cell, every cell is a cell of that Liberty and no cell pin or output is tied to a constant.
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace headtail {

// Names of the library's cell groups in file order. A missing library group, unbalanced braces,
// an unterminated comment or string, a repeated cell or a library without cells is an error.
std::vector<std::string> liberty_cell_names(const std::string& text, const std::string& path);
std::vector<std::string> read_liberty_cell_names(const std::string& path);

struct NetlistSummary {
    std::map<std::string, int> library_cells;   // instances of the Liberty's cells, by type
    std::map<std::string, int> other_cells;     // every other type, Yosys's own $ cells included
    std::vector<std::string> constants;         // cell pins and output ports tied to a constant
    int total() const;
};

// Reads a netlist written by write_json. Blackbox modules are skipped, since their instances are
// counted in the modules that use them. Garbled JSON or a missing top module is an error.
NetlistSummary summarize_netlist(const std::string& json, const std::string& top, const std::set<std::string>& library,
                                 const std::string& source);

// Fails naming the Liberty and every type that is not its own, or the constants, or an empty netlist.
void check_netlist(const NetlistSummary& summary, const std::string& top, const std::string& liberty);

// "$_DFF_PN0_ 4 (flop on the rising edge of C, cleared to 0 at once while R is low), $_XOR_ 1"
std::string describe_counts(const std::map<std::string, int>& counts);

// Plain words for Yosys's generic flops ($_DFF_P_, $_DFF_PN0_, $_DFFE_PN0P_ and the like),
// empty for every other type.
std::string describe_yosys_cell(const std::string& type);

struct YosysLog {
    std::string version;               // "Yosys 0.69+post (git sha1 v0.69, ...)"
    std::vector<std::string> errors;   // ERROR lines of Yosys and Error lines of ABC
    int warnings = 0;
    bool finished = false;             // "End of script." was written
};

// An empty log, or one without the Yosys version line, is an error.
YosysLog parse_yosys_log(const std::string& text, const std::string& source);

struct MappingRun {
    std::string liberty;
    std::string design;
    std::string top;
    std::string script = "yosys/map.ys";
    std::string work;   // folder for the rendered script, the log and the netlists
};

struct MappingResult {
    std::map<std::string, int> cells;
    std::string version;
    int warnings = 0;
    std::string log;
    std::string summary;   // one line for the console
};

// Runs Yosys on the design and checks the result; every failure is an Error that names the
// Liberty, the types left unmapped where a netlist was written, and the log.
MappingResult run_mapping(const MappingRun& run);

}  // namespace headtail
