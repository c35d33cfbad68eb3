#include "liberty/mapping.hpp"

#include "liberty/tokens.hpp"

#include "kit/error.hpp"
#include "spice/deck.hpp"
#include "spice/runner.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <sstream>

namespace headtail {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// The name of a group header "KEYWORD ( NAME ) {" starting at tokens[i], or an error.
std::string group_name(const std::vector<LibertyToken>& tokens, size_t i, const std::string& path)
{
    auto is = [&](size_t k, const char* mark) {
        return k < tokens.size() && tokens[k].kind == LibertyToken::mark && tokens[k].value == mark;
    };
    if (!is(i + 1, "(") || i + 2 >= tokens.size() || tokens[i + 2].kind == LibertyToken::mark || !is(i + 3, ")") ||
        !is(i + 4, "{"))
        fail_at(path, tokens[i].line, "expected " + tokens[i].value + " (NAME) {");
    return tokens[i + 2].value;
}

bool is_blackbox(const json& module)
{
    auto attributes = module.find("attributes");
    if (attributes == module.end() || !attributes->is_object())
        return false;
    auto flag = attributes->find("blackbox");
    if (flag == attributes->end())
        return false;
    if (flag->is_string())
        return flag->get<std::string>().find_first_not_of('0') != std::string::npos;
    return !flag->is_number() || flag->get<double>() != 0;
}

const json& member(const json& object, const char* key, const std::string& where, const std::string& source)
{
    auto found = object.find(key);
    if (found == object.end())
        fail_at(source, 0, where + " has no \"" + key + "\"");
    return *found;
}

void require_bits(const json& bits, const std::string& where, const std::string& source)
{
    if (!bits.is_array())
        fail_at(source, 0, where + " has no bit list");
    for (const json& bit : bits)
        if (!bit.is_number_integer() && !bit.is_string())
            fail_at(source, 0, where + " has a bit that is neither a net number nor a constant");
}

bool has_constant(const json& bits)
{
    for (const json& bit : bits)
        if (bit.is_string())
            return true;
    return false;
}

const char* level(char polarity)
{
    return polarity == 'P' ? "high" : "low";
}

std::string short_version(const std::string& version)
{
    size_t open = version.find(" (");
    return open == std::string::npos ? version : version.substr(0, open);
}

bool is_identifier(const std::string& name)
{
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_'))
        return false;
    for (char c : name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'))
            return false;
    return true;
}

// Types outside the Liberty in the last netlist Yosys wrote before it stopped.
std::string left_unmapped(const fs::path& work, const std::string& top, const std::set<std::string>& library)
{
    for (const char* step : {"mapped", "dfflibmap", "synth"}) {
        fs::path netlist = work / (std::string(step) + ".json");
        if (!fs::is_regular_file(netlist))
            continue;
        try {
            NetlistSummary summary = summarize_netlist(read_text(netlist.string()), top, library, netlist.string());
            if (summary.other_cells.empty())
                return std::string(". The netlist after ") + step + " holds no cell outside that Liberty";
            return std::string(". Cells not in that Liberty after ") + step + ": " + describe_counts(summary.other_cells);
        } catch (const Error& error) {
            return std::string(". The netlist after ") + step + " cannot be read: " + error.what();
        }
    }
    return ". Yosys wrote no netlist";
}

}  // namespace

std::vector<std::string> liberty_cell_names(const std::string& text, const std::string& path)
{
    std::vector<LibertyToken> tokens = liberty_tokens(text, path);
    std::vector<std::string> names;
    std::set<std::string> seen;
    int depth = 0;
    int libraries = 0;
    for (size_t i = 0; i < tokens.size(); ++i) {
        const LibertyToken& token = tokens[i];
        if (depth == 0) {
            if (token.kind != LibertyToken::word || token.value != "library")
                fail_at(path, token.line, "text outside the library group");
            if (++libraries > 1)
                fail_at(path, token.line, "a second library group");
            group_name(tokens, i, path);
            i += 4;
            depth = 1;
            continue;
        }
        if (token.kind == LibertyToken::mark && token.value == "{") {
            ++depth;
        } else if (token.kind == LibertyToken::mark && token.value == "}") {
            --depth;
        } else if (depth == 1 && token.kind == LibertyToken::word && token.value == "cell") {
            std::string name = group_name(tokens, i, path);
            if (!seen.insert(name).second)
                fail_at(path, token.line, "cell " + name + " is defined twice");
            names.push_back(name);
            i += 4;
            depth = 2;
        }
    }
    if (libraries == 0)
        fail_at(path, 0, "no library group");
    if (depth != 0)
        fail_at(path, 0, "the library group is not closed");
    if (names.empty())
        fail_at(path, 0, "the library has no cell");
    return names;
}

std::vector<std::string> read_liberty_cell_names(const std::string& path)
{
    return liberty_cell_names(read_text(path), path);
}

int NetlistSummary::total() const
{
    int count = 0;
    for (const auto& [type, n] : library_cells)
        count += n;
    for (const auto& [type, n] : other_cells)
        count += n;
    return count;
}

NetlistSummary summarize_netlist(const std::string& text, const std::string& top, const std::set<std::string>& library,
                                 const std::string& source)
{
    json netlist;
    try {
        netlist = json::parse(text);
    } catch (const json::exception& error) {
        fail_at(source, 0, std::string("not a JSON netlist: ") + error.what());
    }
    if (!netlist.is_object())
        fail_at(source, 0, "not a JSON netlist");
    const json& modules = member(netlist, "modules", "the netlist", source);
    if (!modules.is_object())
        fail_at(source, 0, "\"modules\" is not an object");
    auto top_module = modules.find(top);
    if (top_module == modules.end() || !top_module->is_object() || is_blackbox(*top_module))
        fail_at(source, 0, "no module " + top);

    NetlistSummary summary;
    for (const auto& [module_name, module] : modules.items()) {
        if (!module.is_object())
            fail_at(source, 0, "module " + module_name + " is not an object");
        if (is_blackbox(module))
            continue;

        // output ports
        const json& ports = member(module, "ports", "module " + module_name, source);
        if (!ports.is_object())
            fail_at(source, 0, "the ports of module " + module_name + " are not an object");
        for (const auto& [port_name, port] : ports.items()) {
            std::string where = "port " + module_name + "." + port_name;
            if (!port.is_object())
                fail_at(source, 0, where + " is not an object");
            const json& direction = member(port, "direction", where, source);
            const json& bits = member(port, "bits", where, source);
            require_bits(bits, where, source);
            if (direction != "input" && has_constant(bits))
                summary.constants.push_back(module_name + "." + port_name);
        }

        // cells
        const json& cells = member(module, "cells", "module " + module_name, source);
        if (!cells.is_object())
            fail_at(source, 0, "the cells of module " + module_name + " are not an object");
        for (const auto& [cell_name, cell] : cells.items()) {
            std::string where = "cell " + module_name + "." + cell_name;
            if (!cell.is_object())
                fail_at(source, 0, where + " is not an object");
            const json& type = member(cell, "type", where, source);
            if (!type.is_string() || type.get<std::string>().empty())
                fail_at(source, 0, where + " has no type name");
            const json& connections = member(cell, "connections", where, source);
            if (!connections.is_object())
                fail_at(source, 0, "the connections of " + where + " are not an object");
            for (const auto& [pin, bits] : connections.items()) {
                require_bits(bits, where + " pin " + pin, source);
                if (has_constant(bits))
                    summary.constants.push_back(module_name + "." + cell_name + "/" + pin);
            }
            std::string name = type.get<std::string>();
            if (name[0] != '$' && library.count(name))
                summary.library_cells[name] += 1;
            else
                summary.other_cells[name] += 1;
        }
    }
    return summary;
}

void check_netlist(const NetlistSummary& summary, const std::string& top, const std::string& liberty)
{
    std::vector<std::string> problems;
    if (!summary.other_cells.empty())
        problems.push_back("cells not in that Liberty: " + describe_counts(summary.other_cells));
    if (!summary.constants.empty()) {
        std::string list;
        for (const std::string& pin : summary.constants)
            list += (list.empty() ? "" : ", ") + pin;
        problems.push_back("pins tied to a constant, which would need tie cells: " + list);
    }
    if (summary.total() == 0)
        problems.push_back("no cells at all");
    if (problems.empty())
        return;
    std::string message = top + " mapped to " + liberty + " has ";
    for (size_t i = 0; i < problems.size(); ++i)
        message += (i ? ", and " : "") + problems[i];
    fail(message);
}

std::string describe_counts(const std::map<std::string, int>& counts)
{
    std::string out;
    for (const auto& [type, count] : counts) {
        out += (out.empty() ? "" : ", ") + type + " " + std::to_string(count);
        std::string words = describe_yosys_cell(type);
        if (!words.empty())
            out += " (" + words + ")";
    }
    return out;
}

std::string describe_yosys_cell(const std::string& type)
{
    if (type.size() < 5 || type.compare(0, 2, "$_") != 0 || type.back() != '_')
        return "";
    std::string body = type.substr(2, type.size() - 3);
    size_t split = body.find('_');
    if (split == std::string::npos)
        return "";
    std::string kind = body.substr(0, split);
    std::string code = body.substr(split + 1);
    auto polarity = [&](size_t k) { return k < code.size() && (code[k] == 'P' || code[k] == 'N'); };
    auto value = [&](size_t k) { return k < code.size() && (code[k] == '0' || code[k] == '1'); };
    auto clock = [&]() { return std::string("flop on the ") + (code[0] == 'P' ? "rising" : "falling") + " edge of C"; };
    auto reset = [&](size_t k, const char* when) {
        return std::string(code[k + 1] == '0' ? "cleared to 0" : "set to 1") + when + level(code[k]);
    };

    if (kind == "DFF" && code.size() == 1 && polarity(0))
        return clock();
    if (kind == "DFF" && code.size() == 3 && polarity(0) && polarity(1) && value(2))
        return clock() + ", " + reset(1, " at once while R is ");
    if (kind == "DFFE" && code.size() == 2 && polarity(0) && polarity(1))
        return clock() + ", loading while E is " + level(code[1]);
    if (kind == "DFFE" && code.size() == 4 && polarity(0) && polarity(1) && value(2) && polarity(3))
        return clock() + ", " + reset(1, " at once while R is ") + ", loading while E is " + level(code[3]);
    if (kind == "SDFF" && code.size() == 3 && polarity(0) && polarity(1) && value(2))
        return clock() + ", " + reset(1, " on the edge while R is ");
    if (kind == "DFFSR" && code.size() == 3 && polarity(0) && polarity(1) && polarity(2))
        return clock() + ", set at once while S is " + level(code[1]) + " and cleared at once while R is " +
               level(code[2]);
    if (kind == "DLATCH" && code.size() == 1 && polarity(0))
        return std::string("latch open while E is ") + level(code[0]);
    return "";
}

YosysLog parse_yosys_log(const std::string& text, const std::string& source)
{
    if (text.empty())
        fail_at(source, 0, "the Yosys log is empty");
    YosysLog log;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        size_t start = line.find_first_not_of(' ');
        std::string trimmed = start == std::string::npos ? "" : line.substr(start);
        if (log.version.empty() && trimmed.compare(0, 6, "Yosys ") == 0 && trimmed.size() > 6 &&
            std::isdigit(static_cast<unsigned char>(trimmed[6])))
            log.version = trimmed;
        if (line.compare(0, 5, "ERROR") == 0 || line.compare(0, 10, "ABC: ERROR") == 0 ||
            line.compare(0, 10, "ABC: Error") == 0)
            log.errors.push_back(line);
        if (line.compare(0, 8, "Warning:") == 0)
            log.warnings += 1;
        if (line.compare(0, 14, "End of script.") == 0)
            log.finished = true;
    }
    if (log.version.empty())
        fail_at(source, 0, "no Yosys version line, so this is not a Yosys log");
    return log;
}

MappingResult run_mapping(const MappingRun& run)
{
    // inputs
    if (!fs::is_regular_file(run.liberty))
        fail_at(run.liberty, 0, "no such Liberty file");
    if (!fs::is_regular_file(run.design))
        fail_at(run.design, 0, "no such design file");
    std::vector<std::string> names = read_liberty_cell_names(run.liberty);
    std::set<std::string> library(names.begin(), names.end());
    if (!is_identifier(run.top))
        fail("top module name '" + run.top + "' is not a plain Verilog identifier");
    std::string liberty = fs::absolute(run.liberty).lexically_normal().string();
    std::string design = fs::absolute(run.design).lexically_normal().string();
    for (const std::string& path : {liberty, design})
        if (path.find_first_of("\"\n\r") != std::string::npos)
            fail("path " + path + " holds a quote or a line break, which a Yosys script cannot carry");
    std::string yosys = find_program("yosys");

    // work folder, cleared of an earlier run's results
    fs::path work = fs::absolute(run.work).lexically_normal();
    fs::create_directories(work);
    for (const char* name : {"map.ys", "yosys.log", "synth.json", "dfflibmap.json", "mapped.json"})
        fs::remove(work / name);
    std::string script =
        fill_template(read_text(run.script), {{"liberty", liberty}, {"design", design}, {"top", run.top}}, run.script);
    write_atomically((work / "map.ys").string(), script);

    // TERM and a short TMPDIR are set for the child, because abc hangs where TERM is unset or dumb
    // and where TMPDIR is a long path
    std::string log_path = (work / "yosys.log").string();
    int status = run_program({yosys, "-s", "map.ys"}, work.string(), log_path, {{"TMPDIR", "/tmp"}, {"TERM", "xterm"}});
    if (!fs::is_regular_file(log_path))
        fail_at(log_path, 0, "yosys exited with status " + std::to_string(status) + " and wrote no log");
    YosysLog log = parse_yosys_log(read_text(log_path), log_path);

    if (status != 0 || !log.errors.empty() || !log.finished) {
        std::string message = "yosys could not map " + run.top + " to " + run.liberty;
        if (status != 0)
            message += " (exit status " + std::to_string(status) + ")";
        for (size_t i = 0; i < log.errors.size(); ++i) {
            std::string error = log.errors[i];
            while (!error.empty() && (error.back() == '.' || error.back() == ' '))
                error.pop_back();
            message += (i ? " | " : ": ") + error;
        }
        if (log.errors.empty() && !log.finished)
            message += ": the log ends before End of script";
        message += left_unmapped(work, run.top, library);
        fail(message + ". Log: " + log_path);
    }

    std::string netlist_path = (work / "mapped.json").string();
    if (!fs::is_regular_file(netlist_path))
        fail_at(netlist_path, 0, "yosys finished but wrote no mapped netlist");
    NetlistSummary summary = summarize_netlist(read_text(netlist_path), run.top, library, netlist_path);
    check_netlist(summary, run.top, run.liberty);

    MappingResult result;
    result.cells = summary.library_cells;
    result.version = log.version;
    result.warnings = log.warnings;
    result.log = log_path;
    std::string counts;
    for (const auto& [type, count] : result.cells)
        counts += (counts.empty() ? "" : ", ") + std::to_string(count) + " " + type;
    result.summary = "map-check pass: " + run.top + " on " + run.liberty + ": " + counts + " (" +
                     short_version(log.version) + ", " + std::to_string(log.warnings) + " warnings)";
    return result;
}

}  // namespace headtail
