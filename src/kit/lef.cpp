#include "kit/lef.hpp"

#include "kit/error.hpp"

#include <cstdlib>
#include <sstream>
#include <vector>

namespace headtail {

namespace {

bool to_number(const std::string& text, double& value)
{
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && end != nullptr && *end == '\0';
}

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

}  // namespace

CellSize parse_cell_size(const std::string& text, const std::string& path, const std::string& cell)
{
    std::istringstream in(text);
    std::string line;
    int number = 0;
    int macro_line = 0;
    while (std::getline(in, line)) {
        ++number;
        auto words = words_of(line);
        if (words.empty())
            continue;
        if (macro_line == 0) {
            if (words.size() >= 2 && words[0] == "MACRO" && words[1] == cell)
                macro_line = number;
            continue;
        }
        if (words[0] == "END" && words.size() >= 2 && words[1] == cell)
            break;
        if (words[0] == "SIZE") {
            CellSize size;
            if (words.size() != 5 || words[2] != "BY" || words[4] != ";" || !to_number(words[1], size.width_um) ||
                !to_number(words[3], size.height_um) || size.width_um <= 0 || size.height_um <= 0)
                fail_at(path, number, "garbled SIZE of cell " + cell);
            return size;
        }
    }
    if (macro_line == 0)
        fail_at(path, 0, "no MACRO " + cell);
    fail_at(path, macro_line, "MACRO " + cell + " has no SIZE");
}

CellSize read_cell_size(const std::string& path, const std::string& cell)
{
    return parse_cell_size(read_text(path), path, cell);
}

RoutingLayer parse_routing_layer(const std::string& text, const std::string& path, const std::string& layer)
{
    std::istringstream in(text);
    std::string line;
    int number = 0;
    int layer_line = 0;
    RoutingLayer result;
    result.name = layer;
    bool width = false, rpersq = false, cpersq = false, edge = false;
    auto take = [&](const std::vector<std::string>& words, size_t index, double& value) {
        if (words.size() <= index + 1 || words.back() != ";" || !to_number(words[index], value))
            fail_at(path, number, "garbled line in LAYER " + layer);
    };
    while (std::getline(in, line)) {
        ++number;
        auto words = words_of(line);
        if (words.empty())
            continue;
        if (layer_line == 0) {
            if (words.size() >= 2 && words[0] == "LAYER" && words[1] == layer)
                layer_line = number;
            continue;
        }
        if (words[0] == "END" && words.size() >= 2 && words[1] == layer)
            break;
        if (words[0] == "WIDTH" && words.size() == 3) {
            take(words, 1, result.width_um);
            width = true;
        } else if (words[0] == "RESISTANCE" && words.size() >= 2 && words[1] == "RPERSQ") {
            take(words, 2, result.rpersq_ohm);
            rpersq = true;
        } else if (words[0] == "CAPACITANCE" && words.size() >= 2 && words[1] == "CPERSQDIST") {
            take(words, 2, result.cpersqdist_pf);
            cpersq = true;
        } else if (words[0] == "EDGECAPACITANCE") {
            take(words, 1, result.edge_pf_per_um);
            edge = true;
        }
    }
    if (layer_line == 0)
        fail_at(path, 0, "no LAYER " + layer);
    if (!width || !rpersq || !cpersq || !edge)
        fail_at(path, layer_line, "LAYER " + layer + " lacks WIDTH, RESISTANCE RPERSQ, CAPACITANCE CPERSQDIST or EDGECAPACITANCE");
    return result;
}

RoutingLayer read_routing_layer(const std::string& path, const std::string& layer)
{
    return parse_routing_layer(read_text(path), path, layer);
}

}  // namespace headtail
