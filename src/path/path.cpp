#include "path/path.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <tuple>
#include <cstdio>

namespace headtail {

const char* const path_key_pattern =
    "path:sg13g2_[a-z0-9_]+/sg13g2_[a-z0-9_]+/([a-z0-9_]+/[0-9]+(\\.[0-9]+)?um|twin)/sg13g2_[a-z0-9_]+";

namespace {

std::string short_cell(const std::string& cell)
{
    return cell.compare(0, 7, "sg13g2_") == 0 ? cell.substr(7) : cell;
}

std::string length_text(double length_um)
{
    char text[40];
    std::snprintf(text, sizeof text, "%gum", length_um);
    return text;
}

const CellDescription& described(const std::vector<CellDescription>& cells, const std::string& name)
{
    for (const CellDescription& cell : cells)
        if (cell.name == name)
            return cell;
    fail("no cell description of " + name + " for the paths");
}

}  // namespace

std::string Path::name() const
{
    std::string middle = twin ? "twin" : wire.family + "_" + length_text(wire.length_um);
    std::string text = short_cell(launch) + "_" + short_cell(driver) + "_" + middle + "_" + short_cell(capture);
    for (char& c : text)
        if (c == '.')
            c = 'p';
    return text;
}

std::string Path::key() const
{
    std::string middle = twin ? "twin" : wire.family + "/" + length_text(wire.length_um);
    return "path:" + launch + "/" + driver + "/" + middle + "/" + capture;
}

std::string Path::twin_name() const
{
    Path other = *this;
    other.twin = true;
    return other.name();
}

std::vector<Path> plan_paths(const PathPlan& plan, const std::vector<WireFamily>& families,
                             const std::vector<CellDescription>& cells)
{
    std::vector<PathEntry> entries = plan.list;
    if (entries.empty())
        for (const std::string& driver : plan.drivers)
            for (const WireFamily& family : families)
                for (double length : plan.lengths_um)
                    entries.push_back({driver, family.name, length});

    auto family_of = [&](const std::string& name) -> const WireFamily& {
        for (const WireFamily& family : families)
            if (family.name == name)
                return family;
        fail("path family " + name + " is not a wire family of the plan");
    };

    // entries that name no flop cross the plan's launch and capture flops; the others follow them
    std::vector<std::tuple<std::string, std::string, PathEntry>> crossed;
    for (const std::string& launch : plan.launch)
        for (const std::string& capture : plan.capture)
            for (const PathEntry& entry : entries)
                if (entry.launch.empty() && entry.capture.empty())
                    crossed.emplace_back(launch, capture, entry);
    for (const PathEntry& entry : entries) {
        if (entry.launch.empty() && entry.capture.empty())
            continue;
        for (const std::string& launch : entry.launch.empty() ? plan.launch : std::vector<std::string>{entry.launch})
            for (const std::string& capture :
                 entry.capture.empty() ? plan.capture : std::vector<std::string>{entry.capture})
                crossed.emplace_back(launch, capture, entry);
    }

    std::vector<Path> wired, twins;
    for (const auto& [launch, capture, entry] : crossed) {
        Path path;
        path.launch = launch;
        path.capture = capture;
        path.driver = entry.driver;
        path.launch_pins = flop_pins(described(cells, launch));
        path.capture_pins = flop_pins(described(cells, capture));
        path.wire = ladder_of(family_of(entry.family), entry.length_um, plan.segments);
        wired.push_back(path);

        Path twin = path;
        twin.twin = true;
        twin.wire = Ladder();
        bool known = std::any_of(twins.begin(), twins.end(),
                                 [&](const Path& other) { return other.name() == twin.name(); });
        if (!known)
            twins.push_back(twin);
    }
    wired.insert(wired.end(), twins.begin(), twins.end());
    return wired;
}

PathSelection select_paths(const std::vector<Path>& paths, const std::set<std::string>& liberty_cells,
                           const std::string& corner, const std::set<std::string>& pending_keys)
{
    std::vector<std::pair<std::string, std::vector<std::string>>> items;
    for (const Path& path : paths)
        items.push_back({path.key(), {path.launch, path.driver, path.capture}});
    CellSelection cells = select_by_cells(items, liberty_cells, corner, pending_keys, "path");
    PathSelection selection;
    for (size_t n : cells.kept)
        selection.kept.push_back(paths[n]);
    selection.dropped = cells.dropped;
    selection.left_out = cells.left_out;
    selection.missing_rows = cells.missing_rows;
    return selection;
}

WireNet path_net(const Path& path)
{
    if (path.twin)
        fail("path " + path.name() + " is a twin and has no wire");
    return {path.wire_net(), {path.driver_instance(), path.driver_output},
            {path.capture_instance(), path.capture_pins.data}, path.wire};
}

}  // namespace headtail
