#include "kit/spice_ports.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <sstream>

namespace headtail {

std::vector<std::string> parse_subckt_ports(const std::string& text, const std::string& path, const std::string& cell)
{
    std::istringstream in(text);
    std::string line;
    int number = 0;
    std::vector<std::string> ports;
    int found_line = 0;
    bool continuing = false;
    while (std::getline(in, line)) {
        ++number;
        if (continuing) {
            if (!line.empty() && line[0] == '+') {
                std::istringstream words(line.substr(1));
                std::string word;
                while (words >> word)
                    if (word.find('=') == std::string::npos)
                        ports.push_back(word);
                continue;
            }
            break;
        }
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        std::string lower = keyword;
        std::transform(lower.begin(), lower.end(), lower.begin(), ::tolower);
        if (lower != ".subckt" || name != cell)
            continue;
        if (found_line != 0)
            fail_at(path, number, "cell " + cell + " is defined twice (first at line " + std::to_string(found_line) + ")");
        found_line = number;
        std::string word;
        while (words >> word)
            if (word.find('=') == std::string::npos)
                ports.push_back(word);
        continuing = true;
    }
    if (found_line == 0)
        fail_at(path, 0, "no .subckt for cell " + cell);
    if (ports.empty())
        fail_at(path, found_line, "cell " + cell + " has no ports");
    return ports;
}

std::vector<std::string> read_subckt_ports(const std::string& path, const std::string& cell)
{
    return parse_subckt_ports(read_text(path), path, cell);
}

}  // namespace headtail
