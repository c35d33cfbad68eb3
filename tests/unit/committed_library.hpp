// The committed whole library as the unit tests read it: delay and transition tables and the
// normalized_driver_waveform that an input pin names, which nothing in src/ reads.
#pragma once

#include "kit/error.hpp"
#include "liberty/table.hpp"
#include "liberty/tokens.hpp"
#include "spice/deck.hpp"
#include "characterize/driver_shape.hpp"

#include <cmath>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace headtail::committed {

inline const char* const library_path = "liberty/headtail_typ_1p20V_25C.lib";

// Liberty groups, enough to read the delay tables and the input edge that nothing in src/ reads
struct LibertyGroup {
    std::string kind;
    std::vector<std::string> arguments;
    std::vector<std::pair<std::string, std::vector<std::string>>> attributes;
    std::vector<LibertyGroup> groups;
};

inline bool is_mark(const LibertyToken& token, const char* text)
{
    return token.kind == LibertyToken::mark && token.value == text;
}

inline void read_statements(const std::vector<LibertyToken>& tokens, size_t& at, LibertyGroup& group)
{
    auto next = [&]() -> const LibertyToken& {
        if (at >= tokens.size())
            fail(std::string(library_path) + " ends inside a statement");
        return tokens[at++];
    };
    while (at < tokens.size()) {
        const LibertyToken& name = next();
        if (is_mark(name, "}"))
            return;
        const LibertyToken& after = next();
        if (is_mark(after, ":")) {
            group.attributes.push_back({name.value, {next().value}});
            next();
            continue;
        }
        std::vector<std::string> arguments;
        for (const LibertyToken* token = &next(); !is_mark(*token, ")"); token = &next())
            if (token->kind != LibertyToken::mark)
                arguments.push_back(token->value);
        if (is_mark(next(), "{")) {
            LibertyGroup child{name.value, arguments, {}, {}};
            read_statements(tokens, at, child);
            group.groups.push_back(std::move(child));
        } else {
            group.attributes.push_back({name.value, arguments});
        }
    }
}

inline std::vector<std::string> attribute(const LibertyGroup& group, const std::string& name)
{
    for (const auto& [key, values] : group.attributes)
        if (key == name)
            return values;
    fail(group.kind + " group has no " + name);
}

inline const LibertyGroup& group_of(const LibertyGroup& parent, const std::string& kind, const std::string& name)
{
    for (const LibertyGroup& group : parent.groups)
        if (group.kind == kind && (name.empty() || (group.arguments.size() == 1 && group.arguments[0] == name)))
            return group;
    fail(parent.kind + " group has no " + kind + " " + name);
}

inline const LibertyGroup& committed_library()
{
    static const LibertyGroup library = [] {
        LibertyGroup top;
        size_t at = 0;
        read_statements(liberty_tokens(read_text(library_path), library_path), at, top);
        const LibertyGroup& only = group_of(top, "library", "");
        if (attribute(only, "time_unit") != std::vector<std::string>{"1ns"} ||
            attribute(only, "capacitive_load_unit") != std::vector<std::string>{"1", "pf"})
            fail(std::string(library_path) + " is not in ns and pF");
        return only;
    }();
    return library;
}

inline std::vector<double> numbers(const std::string& text, double scale)
{
    std::vector<double> out;
    std::istringstream in(text);
    std::string item;
    while (std::getline(in, item, ','))
        out.push_back(std::stod(item) * scale);
    return out;
}

inline size_t index_at(const std::vector<double>& index, double value)
{
    for (size_t i = 0; i < index.size(); ++i)
        if (std::fabs(index[i] - value) <= 1e-6 * value)
            return i;
    fail(spice_number(value) + " is no point of the committed index");
}

// The committed normalized_driver_waveform that a pin names, at one slew of its index
struct CommittedEdge {
    EdgeShape shape;
    std::vector<double> times;   // at the slew, from the edge's start
};

inline CommittedEdge committed_edge(const std::string& cell, const std::string& pin, double slew)
{
    const LibertyGroup& input = group_of(group_of(committed_library(), "cell", cell), "pin", pin);
    std::string name = attribute(input, "driver_waveform_fall").at(0);
    for (const LibertyGroup& group : committed_library().groups) {
        if (group.kind != "normalized_driver_waveform" || attribute(group, "driver_waveform_name").at(0) != name)
            continue;
        size_t row = index_at(numbers(attribute(group, "index_1").at(0), 1e-9), slew);
        CommittedEdge edge;
        edge.shape.voltages = numbers(attribute(group, "index_2").at(0), 1);
        edge.times = numbers(attribute(group, "values").at(row), 1e-9);
        for (double time : edge.times)
            edge.shape.times.push_back(time / slew);
        edge.shape.source = "the committed " + name;
        return edge;
    }
    fail(std::string(library_path) + " has no normalized_driver_waveform " + name);
}


// A whole delay or transition table of a cell's output pin, in seconds and farads
inline Table2D delay_table(const std::string& cell, const std::string& pin, const std::string& related,
                           const std::string& timing_type, const std::string& table)
{
    const LibertyGroup& output = group_of(group_of(committed_library(), "cell", cell), "pin", pin);
    for (const LibertyGroup& timing : output.groups) {
        if (timing.kind != "timing" || attribute(timing, "related_pin") != std::vector<std::string>{related} ||
            attribute(timing, "timing_type") != std::vector<std::string>{timing_type})
            continue;
        const LibertyGroup& values = group_of(timing, table, "");
        Table2D result(numbers(attribute(values, "index_1").at(0), 1e-9), numbers(attribute(values, "index_2").at(0), 1e-12));
        for (size_t row = 0; row < result.index_1.size(); ++row) {
            std::vector<double> line = numbers(attribute(values, "values").at(row), 1e-9);
            if (line.size() != result.index_2.size())
                fail(cell + " pin " + pin + " " + table + " from " + related + ": row " + std::to_string(row + 1) +
                     " does not match index_2");
            for (size_t column = 0; column < line.size(); ++column)
                result.values(static_cast<Eigen::Index>(row), static_cast<Eigen::Index>(column)) = line[column];
        }
        return result;
    }
    fail(cell + " pin " + pin + " has no " + timing_type + " timing from " + related);
}

// One entry of such a table at a slew and a load of its index
inline double delay_entry(const std::string& cell, const std::string& pin, const std::string& related,
                          const std::string& timing_type, const std::string& table, double slew, double load)
{
    Table2D found = delay_table(cell, pin, related, timing_type, table);
    return found.values(static_cast<Eigen::Index>(index_at(found.index_1, slew)),
                        static_cast<Eigen::Index>(index_at(found.index_2, load)));
}

}  // namespace headtail::committed
