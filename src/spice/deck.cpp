#include "spice/deck.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <cstdio>

namespace headtail {

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& source)
{
    std::string out;
    out.reserve(text.size());
    size_t position = 0;
    while (true) {
        size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            out.append(text, position, std::string::npos);
            break;
        }
        size_t close = text.find("}}", open + 2);
        int line = 1 + static_cast<int>(std::count(text.begin(), text.begin() + open, '\n'));
        if (close == std::string::npos)
            fail_at(source, line, "template field is not closed");
        std::string name = text.substr(open + 2, close - open - 2);
        auto found = values.find(name);
        if (found == values.end())
            fail_at(source, line, "template field {{" + name + "}} has no value");
        out.append(text, position, open - position);
        out += found->second;
        position = close + 2;
    }
    return out;
}

std::string render_template(const std::string& text, const std::map<std::string, std::string>& values,
                            const std::string& source)
{
    std::string out = fill_template(text, values, source);
    if (out.empty() || out[0] != '*')
        fail_at(source, 1, "a deck must begin with a title line starting with '*'");
    return out;
}

std::string render_template_file(const std::string& path, const std::map<std::string, std::string>& values)
{
    return render_template(read_text(path), values, path);
}

std::string spice_number(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

std::string spice_list(const std::vector<double>& values)
{
    std::string out;
    for (double value : values)
        out += (out.empty() ? "(" : " (") + spice_number(value) + ")";
    return out;
}

}  // namespace headtail
