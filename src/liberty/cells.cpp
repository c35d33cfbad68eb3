#include "liberty/cells.hpp"

#include "kit/error.hpp"

#include <regex>
#include <sstream>

namespace headtail {

std::set<std::string> liberty_cells(const std::string& path)
{
    std::istringstream in(read_text(path));
    std::regex group("^\\s*cell\\s*\\(\\s*\"?([A-Za-z0-9_]+)\"?\\s*\\)\\s*\\{");
    std::set<std::string> cells;
    std::string line;
    std::smatch match;
    while (std::getline(in, line))
        if (std::regex_search(line, match, group))
            cells.insert(match[1]);
    if (cells.empty())
        fail(path + " holds no cell group");
    return cells;
}

}  // namespace headtail
