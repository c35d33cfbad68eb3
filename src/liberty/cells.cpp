#include "liberty/cells.hpp"

#include "kit/error.hpp"
#include "liberty/mapping.hpp"
#include "liberty/tokens.hpp"

#include <cctype>
#include <cstdlib>
#include <functional>
#include <regex>
#include <utility>
#include <vector>

namespace headtail {

namespace {

// A group with its arguments, its attributes (a simple one holds one value) and its groups
struct Group {
    std::string kind;
    std::vector<std::string> arguments;
    std::vector<std::pair<std::string, std::vector<std::string>>> attributes;
    std::vector<Group> groups;
    int line = 0;
};

struct Token {
    std::string text;
    bool word = false;   // a name, number or quoted string, not punctuation
    int line = 0;
};

std::vector<Token> tokens_of(const std::string& text, const std::string& path)
{
    std::vector<Token> tokens;
    for (const LibertyToken& token : liberty_tokens(text, path))
        tokens.push_back({token.value, token.kind != LibertyToken::mark, token.line});
    return tokens;
}

class Parser {
public:
    Parser(std::vector<Token> tokens, std::string path) : tokens_(std::move(tokens)), path_(std::move(path)) {}

    Group library()
    {
        Group top;
        statements(top, false);
        if (top.groups.size() != 1 || top.groups.front().kind != "library")
            fail_at(path_, 0, "the file must hold exactly one library group");
        return top.groups.front();
    }

private:
    const Token& peek()
    {
        if (at_ >= tokens_.size())
            fail_at(path_, tokens_.empty() ? 0 : tokens_.back().line, "the file ends inside a statement");
        return tokens_[at_];
    }

    Token take(const char* expected = nullptr)
    {
        const Token& token = peek();
        if (expected != nullptr && (token.word || token.text != expected))
            fail_at(path_, token.line, std::string("expected '") + expected + "', found '" + token.text + "'");
        ++at_;
        return token;
    }

    // Statements up to the closing brace of a group, or to the end of the file at the top
    void statements(Group& group, bool inner)
    {
        while (true) {
            if (at_ >= tokens_.size()) {
                if (inner)
                    fail_at(path_, group.line, "group " + group.kind + " is not closed");
                return;
            }
            if (!peek().word && peek().text == "}") {
                if (!inner)
                    fail_at(path_, peek().line, "unexpected '}'");
                ++at_;
                return;
            }
            Token name = take();
            if (!name.word)
                fail_at(path_, name.line, "expected a name, found '" + name.text + "'");
            Token next = take();
            if (!next.word && next.text == ":") {
                Token value = take();
                if (!value.word)
                    fail_at(path_, value.line, "attribute " + name.text + " has no value");
                take(";");
                group.attributes.push_back({name.text, {value.text}});
                continue;
            }
            if (next.word || next.text != "(")
                fail_at(path_, next.line, "expected ':' or '(' after " + name.text);
            std::vector<std::string> arguments;
            while (!(!peek().word && peek().text == ")")) {
                Token argument = take();
                if (!argument.word && argument.text == ",")
                    continue;
                if (!argument.word)
                    fail_at(path_, argument.line, "unexpected '" + argument.text + "' in the arguments of " + name.text);
                arguments.push_back(argument.text);
            }
            take(")");
            if (!peek().word && peek().text == "{") {
                ++at_;
                Group child;
                child.kind = name.text;
                child.arguments = arguments;
                child.line = name.line;
                statements(child, true);
                group.groups.push_back(std::move(child));
            } else {
                take(";");
                group.attributes.push_back({name.text, arguments});
            }
        }
    }

    std::vector<Token> tokens_;
    std::string path_;
    size_t at_ = 0;
};

const std::vector<std::string>* attribute(const Group& group, const std::string& name)
{
    const std::vector<std::string>* found = nullptr;
    for (const auto& [key, values] : group.attributes)
        if (key == name)
            found = &values;
    return found;
}

std::string simple(const Group& group, const std::string& name, const std::string& where, const std::string& path)
{
    const std::vector<std::string>* values = attribute(group, name);
    if (values == nullptr || values->size() != 1)
        fail_at(path, group.line, where + " has no " + name);
    return values->front();
}

// The one group of a kind whose test passes
const Group& only(const Group& parent, const std::string& kind, const std::string& what, const std::string& path,
                  const std::function<bool(const Group&)>& test)
{
    const Group* found = nullptr;
    for (const Group& group : parent.groups) {
        if (group.kind != kind || !test(group))
            continue;
        if (found != nullptr)
            fail_at(path, group.line, what + " is given twice");
        found = &group;
    }
    if (found == nullptr)
        fail_at(path, parent.line, "no " + what);
    return *found;
}

double number(const std::string& text, const std::string& what, const std::string& path, int line)
{
    const char* start = text.c_str();
    char* end = nullptr;
    double value = std::strtod(start, &end);
    if (end == start || *end != '\0')
        fail_at(path, line, what + " holds '" + text + "', which is no number");
    return value;
}

// A list of numbers in one string, for example "0.005, 0.08, 0.16"
std::vector<double> numbers(const std::string& text, double scale, const std::string& what, const std::string& path,
                            int line)
{
    std::vector<double> out;
    std::istringstream in(text);
    std::string item;
    while (std::getline(in, item, ',')) {
        size_t first = item.find_first_not_of(" \t");
        size_t last = item.find_last_not_of(" \t");
        if (first == std::string::npos)
            fail_at(path, line, what + " has an empty entry");
        out.push_back(number(item.substr(first, last - first + 1), what, path, line) * scale);
    }
    return out;
}

std::vector<double> index_of(const Group& table, const Group& model, const std::string& name, double scale,
                             const std::string& what, const std::string& path)
{
    for (const Group* group : {&table, &model}) {
        const std::vector<std::string>* values = attribute(*group, name);
        if (values != nullptr) {
            if (values->size() != 1)
                fail_at(path, group->line, what + " " + name + " must be one string");
            return numbers(values->front(), scale, what + " " + name, path, group->line);
        }
    }
    fail_at(path, table.line, what + " has no " + name);
}

double time_scale(const Group& library, const std::string& path)
{
    std::smatch match;
    std::string unit = simple(library, "time_unit", "the library", path);
    if (!std::regex_match(unit, match, std::regex("(1|10|100)(ps|ns|us)")))
        fail_at(path, library.line, "time_unit " + unit + " is not one of 1, 10 or 100 ps, ns or us");
    double decade = std::stod(match[1]);
    std::string prefix = match[2];
    return decade * (prefix == "ps" ? 1e-12 : prefix == "ns" ? 1e-9 : 1e-6);
}

}  // namespace

std::set<std::string> liberty_cells(const std::string& path)
{
    std::vector<std::string> names = read_liberty_cell_names(path);
    if (names.empty())
        fail(path + " holds no cell group");
    return std::set<std::string>(names.begin(), names.end());
}

Table2D read_constraint_table(const std::string& path, const std::string& cell, const std::string& pin,
                              const std::string& related_pin, const std::string& timing_type,
                              const std::string& table)
{
    Group library = Parser(tokens_of(read_text(path), path), path).library();
    double scale = time_scale(library, path);
    auto named = [](const std::string& name) {
        return [name](const Group& group) {
            for (const std::string& argument : group.arguments)
                if (argument == name)
                    return true;
            return false;
        };
    };

    std::string what = cell + " pin " + pin + " " + timing_type + " against " + related_pin;
    const Group& cell_group = only(library, "cell", "cell " + cell, path, named(cell));
    const Group& pin_group = only(cell_group, "pin", "pin " + pin + " of " + cell, path, named(pin));
    const Group& timing = only(pin_group, "timing", "timing group " + what, path, [&](const Group& group) {
        const std::vector<std::string>* related = attribute(group, "related_pin");
        const std::vector<std::string>* type = attribute(group, "timing_type");
        return related != nullptr && type != nullptr && *related == std::vector<std::string>{related_pin} &&
               *type == std::vector<std::string>{timing_type};
    });
    what += " " + table;
    const Group& values_group = only(timing, table, what, path, [](const Group&) { return true; });
    if (values_group.arguments.size() != 1)
        fail_at(path, values_group.line, what + " names no template");
    const std::string& template_name = values_group.arguments.front();
    const Group& model = only(library, "lu_table_template", "template " + template_name, path, named(template_name));
    if (simple(model, "variable_1", "template " + template_name, path) != "constrained_pin_transition" ||
        simple(model, "variable_2", "template " + template_name, path) != "related_pin_transition")
        fail_at(path, model.line, "template " + template_name + " does not index the constrained pin's transition "
                                  "by rows and the related pin's by columns");

    Table2D result(index_of(values_group, model, "index_1", scale, what, path),
                   index_of(values_group, model, "index_2", scale, what, path));
    const std::vector<std::string>* rows = attribute(values_group, "values");
    if (rows == nullptr || rows->size() != result.index_1.size())
        fail_at(path, values_group.line, what + " has no row of values for every entry of index_1");
    for (size_t r = 0; r < rows->size(); ++r) {
        std::vector<double> row = numbers((*rows)[r], scale, what + " values", path, values_group.line);
        if (row.size() != result.index_2.size())
            fail_at(path, values_group.line, what + " row " + std::to_string(r) + " does not match index_2");
        for (size_t c = 0; c < row.size(); ++c)
            result.values(static_cast<Eigen::Index>(r), static_cast<Eigen::Index>(c)) = row[c];
    }
    result.check_shape(what);
    return result;
}

}  // namespace headtail
