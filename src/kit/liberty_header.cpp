#include "kit/liberty_header.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <set>

namespace headtail {

namespace {

const std::vector<std::string> required_attributes = {
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_operating_conditions",
};

std::string trim(const std::string& text)
{
    size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::string unquote(const std::string& text)
{
    std::string value = trim(text);
    if (value.size() >= 2 && value.front() == '"' && value.back() == '"')
        value = value.substr(1, value.size() - 2);
    return value;
}

bool parse_double(const std::string& text, double& value)
{
    std::string clean = unquote(text);
    if (clean.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(clean.c_str(), &end);
    return end != nullptr && *end == '\0';
}

// One statement of the header, ended by ';', '{' or '}'.
struct Statement {
    std::string text;
    char end = 0;
    int line = 0;
};

std::vector<Statement> statements(const std::string& text, const std::string& path)
{
    std::vector<Statement> result;
    std::string current;
    int line = 1;
    int start_line = 1;
    bool in_string = false;
    for (size_t i = 0; i < text.size(); ++i) {
        char c = text[i];
        if (!in_string && c == '/' && i + 1 < text.size() && text[i + 1] == '*') {
            size_t close = text.find("*/", i + 2);
            if (close == std::string::npos)
                fail_at(path, line, "comment is not closed");
            line += static_cast<int>(std::count(text.begin() + i, text.begin() + close, '\n'));
            i = close + 1;
            continue;
        }
        // a backslash before the line end continues the statement, inside strings too
        if (c == '\\' && i + 1 < text.size() && (text[i + 1] == '\n' || text[i + 1] == '\r')) {
            if (text[i + 1] == '\r' && i + 2 < text.size() && text[i + 2] == '\n')
                ++i;
            ++i;
            ++line;
            continue;
        }
        if (c == '\n') {
            ++line;
            if (in_string)
                fail_at(path, line - 1, "string is not closed on its line");
        }
        if (c == '"')
            in_string = !in_string;
        if (!in_string && (c == ';' || c == '{' || c == '}')) {
            result.push_back({trim(current), c, start_line});
            current.clear();
            start_line = line;
            continue;
        }
        if (trim(current).empty() && !std::isspace(static_cast<unsigned char>(c)))
            start_line = line;
        current += c;
    }
    if (!trim(current).empty())
        result.push_back({trim(current), 0, start_line});
    return result;
}

// "name (args)" -> name and args
bool split_group(const std::string& text, std::string& name, std::string& args)
{
    size_t open = text.find('(');
    size_t close = text.rfind(')');
    if (open == std::string::npos || close == std::string::npos || close < open)
        return false;
    if (!trim(text.substr(close + 1)).empty())
        return false;
    name = trim(text.substr(0, open));
    args = unquote(text.substr(open + 1, close - open - 1));
    return !name.empty();
}

}  // namespace

double parse_unit(const std::string& text, const std::string& base, const std::string& path, int line)
{
    std::string value = unquote(text);
    size_t digits = 0;
    while (digits < value.size() && (std::isdigit(static_cast<unsigned char>(value[digits])) || value[digits] == '.'))
        ++digits;
    if (digits == 0)
        fail_at(path, line, "unit '" + text + "' has no number");
    double count = std::atof(value.substr(0, digits).c_str());
    std::string unit = value.substr(digits);
    std::string lower = unit;
    std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
    std::string base_lower = base;
    std::transform(base_lower.begin(), base_lower.end(), base_lower.begin(),
                   [](unsigned char c) { return std::tolower(c); });
    if (lower.size() < base_lower.size() || lower.compare(lower.size() - base_lower.size(), base_lower.size(), base_lower) != 0)
        fail_at(path, line, "unit '" + text + "' is not a unit of " + base);
    std::string prefix = unit.substr(0, unit.size() - base.size());
    static const std::map<std::string, double> prefixes = {
        {"", 1},  {"k", 1e3}, {"K", 1e3}, {"m", 1e-3}, {"u", 1e-6},
        {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
    // capacitance units are written in lower case (pf), so match the prefix case-insensitively there
    auto found = prefixes.find(prefix);
    if (found == prefixes.end()) {
        std::string lower_prefix = lower.substr(0, lower.size() - base_lower.size());
        found = prefixes.find(lower_prefix);
    }
    if (found == prefixes.end())
        fail_at(path, line, "unit '" + text + "' has an unknown prefix");
    return count * found->second;
}

const std::string& LibertyHeader::value(const std::string& name) const
{
    for (const auto& [key, value] : attributes)
        if (key == name)
            return value;
    fail_at(path, 0, "attribute " + name + " is missing from the library header");
}

double LibertyHeader::number(const std::string& name) const
{
    double result = 0;
    if (!parse_double(value(name), result)) {
        auto line = lines.find(name);
        fail_at(path, line == lines.end() ? 0 : line->second, "attribute " + name + " is not a number");
    }
    return result;
}

double LibertyHeader::time_scale() const { return parse_unit(value("time_unit"), "s", path, lines.at("time_unit")); }
double LibertyHeader::voltage_scale() const { return parse_unit(value("voltage_unit"), "V", path, lines.at("voltage_unit")); }
double LibertyHeader::current_scale() const { return parse_unit(value("current_unit"), "A", path, lines.at("current_unit")); }
double LibertyHeader::power_scale() const
{
    return parse_unit(value("leakage_power_unit"), "W", path, lines.at("leakage_power_unit"));
}
double LibertyHeader::resistance_scale() const
{
    return parse_unit(value("pulling_resistance_unit"), "ohm", path, lines.at("pulling_resistance_unit"));
}
double LibertyHeader::capacitance_scale() const
{
    size_t comma = capacitive_load_unit.find(',');
    int line = lines.at("capacitive_load_unit");
    if (comma == std::string::npos)
        fail_at(path, line, "capacitive_load_unit must be (count, unit)");
    double count = 0;
    if (!parse_double(capacitive_load_unit.substr(0, comma), count))
        fail_at(path, line, "capacitive_load_unit has no count");
    return count * parse_unit("1" + trim(capacitive_load_unit.substr(comma + 1)), "f", path, line);
}
double LibertyHeader::energy_scale() const
{
    return capacitance_scale() * voltage_scale() * voltage_scale();
}

LibertyHeader parse_liberty_header(const std::string& text, const std::string& path)
{
    LibertyHeader header;
    header.path = path;
    int depth = 0;
    bool in_conditions = false;
    bool seen_conditions = false;
    int library_line = 0;
    std::set<std::string> conditions_seen;

    for (const Statement& statement : statements(text, path)) {
        if (statement.end == '}') {
            if (!statement.text.empty())
                fail_at(path, statement.line, "statement without ';' before '}'");
            --depth;
            if (depth < 0)
                fail_at(path, statement.line, "'}' without a group");
            if (in_conditions && depth == 1)
                in_conditions = false;
            if (depth == 0)
                break;
            continue;
        }
        if (statement.end == '{') {
            std::string name, args;
            if (!split_group(statement.text, name, args))
                fail_at(path, statement.line, "garbled group header '" + statement.text + "'");
            if (depth == 0) {
                if (name != "library")
                    fail_at(path, statement.line, "file does not start with a library group");
                header.library_name = args;
                library_line = statement.line;
            } else if (depth == 1 && name == "cell") {
                break;   // the header ends at the first cell
            } else if (depth == 1 && name == "operating_conditions") {
                if (seen_conditions)
                    fail_at(path, statement.line, "more than one operating_conditions group");
                in_conditions = true;
                seen_conditions = true;
                header.conditions.name = args;
                header.lines["operating_conditions"] = statement.line;
            }
            ++depth;
            continue;
        }
        if (statement.end == 0)
            fail_at(path, statement.line, "statement is not closed with ';'");
        if (depth == 0)
            fail_at(path, statement.line, "statement outside the library group");
        if (statement.text.empty())
            continue;

        size_t colon = statement.text.find(':');
        if (colon != std::string::npos && statement.text.find('(') > colon) {
            std::string key = trim(statement.text.substr(0, colon));
            std::string value = unquote(statement.text.substr(colon + 1));
            if (key.empty() || value.empty() || key.find_first_of(" \t") != std::string::npos)
                fail_at(path, statement.line, "garbled attribute '" + statement.text + "'");
            if (in_conditions) {
                double number = 0;
                if (!parse_double(value, number))
                    fail_at(path, statement.line, "operating condition " + key + " is not a number");
                if (key == "process")
                    header.conditions.process = number;
                else if (key == "temperature")
                    header.conditions.temperature = number;
                else if (key == "voltage")
                    header.conditions.voltage = number;
                conditions_seen.insert(key);
            } else if (depth == 1) {
                header.attributes.emplace_back(key, value);
                header.lines[key] = statement.line;
            }
            continue;
        }
        std::string name, args;
        if (!split_group(statement.text, name, args))
            fail_at(path, statement.line, "garbled statement '" + statement.text + "'");
        if (depth == 1 && name == "capacitive_load_unit") {
            header.capacitive_load_unit = args;
            header.lines["capacitive_load_unit"] = statement.line;
        }
    }

    if (library_line == 0)
        fail_at(path, 1, "no library group");
    for (const std::string& name : required_attributes)
        if (!header.lines.count(name))
            fail_at(path, library_line, "library header lacks attribute " + name);
    if (header.capacitive_load_unit.empty())
        fail_at(path, library_line, "library header lacks attribute capacitive_load_unit");
    if (!seen_conditions)
        fail_at(path, library_line, "library header lacks an operating_conditions group");
    for (const char* key : {"process", "temperature", "voltage"})
        if (!conditions_seen.count(key))
            fail_at(path, header.lines["operating_conditions"], std::string("operating_conditions lacks ") + key);

    // every number and unit must read cleanly
    for (const std::string& name : required_attributes)
        if (name.find("pct") != std::string::npos || name.rfind("nom_", 0) == 0 || name == "slew_derate_from_library")
            header.number(name);
    header.time_scale();
    header.voltage_scale();
    header.current_scale();
    header.power_scale();
    header.resistance_scale();
    header.capacitance_scale();
    if (header.value("default_operating_conditions") != header.conditions.name)
        fail_at(path, header.lines["default_operating_conditions"],
                "default_operating_conditions names no operating_conditions group of the header");
    return header;
}

LibertyHeader read_liberty_header(const std::string& path)
{
    return parse_liberty_header(read_text(path), path);
}

}  // namespace headtail
