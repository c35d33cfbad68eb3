#include "wire/family.hpp"

#include "kit/error.hpp"
#include "kit/lef.hpp"

#include <toml++/toml.hpp>

namespace headtail {

std::vector<WireFamily> read_families(const std::string& path, const std::string& tech_lef)
{
    toml::table table;
    try {
        table = toml::parse(read_text(path), path);
    } catch (const toml::parse_error& error) {
        fail_at(path, static_cast<int>(error.source().begin.line), std::string(error.description()));
    }
    std::vector<WireFamily> families;
    const toml::array* entries = table["family"].as_array();
    if (entries == nullptr || entries->empty())
        fail_at(path, 0, "no [[family]] entries");
    for (const toml::node& node : *entries) {
        int line = static_cast<int>(node.source().begin.line);
        toml::node_view<const toml::node> view(node.as_table());
        WireFamily family;
        auto name = view["name"].value<std::string>();
        auto layer = view["layer"].value<std::string>();
        auto width = view["width_um"].value<double>();
        auto ratio = view["ratio"].value<double>();
        if (!name || !layer || !width || !ratio || *width <= 0 || *ratio <= 0)
            fail_at(path, line, "a family needs name, layer, width_um and ratio, all given and positive");
        family.name = *name;
        family.layer = *layer;
        family.width_um = *width;
        family.ratio = *ratio;
        RoutingLayer routing = read_routing_layer(tech_lef, family.layer);
        if (family.width_um < routing.width_um)
            fail_at(path, line, "family " + family.name + " is narrower than the minimum width of " + family.layer);
        family.r_per_um = routing.rpersq_ohm / family.width_um * family.ratio;
        double c_pf = routing.cpersqdist_pf * family.width_um + 2 * routing.edge_pf_per_um;
        family.c_per_um = c_pf * 1e-12 / family.ratio;
        families.push_back(family);
    }
    return families;
}

}  // namespace headtail
