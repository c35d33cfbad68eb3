#include "report/listing.hpp"

#include "kit/error.hpp"

#include <regex>
#include <sstream>

namespace headtail {

namespace {

bool of_kind(const std::string& key, const std::string& kind)
{
    return key.compare(0, kind.size() + 1, kind + ":") == 0;
}

std::string joined(const std::vector<std::string>& words)
{
    std::string text;
    for (const std::string& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

// What differs between the misses of an item and the figures its row names, or an empty string
std::string named_differ(const std::vector<std::string>& misses, const std::set<std::string>& named)
{
    std::set<std::string> missing(misses.begin(), misses.end());
    std::vector<std::string> unlisted, holding;
    for (const std::string& miss : missing)
        if (!named.count(miss))
            unlisted.push_back(miss);
    for (const std::string& figure : named)
        if (!missing.count(figure))
            holding.push_back(figure);
    std::string out;
    if (!unlisted.empty())
        out = "misses " + joined(unlisted) + ", which its row does not name (an unlisted miss)";
    if (!holding.empty())
        out += (out.empty() ? "" : ", and ") + std::string("holds on ") + joined(holding) +
               ", which its row names (a stale row)";
    return out;
}

}  // namespace

std::set<std::string> named_misses(const std::string& key, const std::string& reason)
{
    size_t end = reason.find(';');
    if (reason.compare(0, 7, "misses ") != 0 || end == std::string::npos)
        fail("the row of " + key + " names no missing figures: " + reason);
    std::istringstream words(reason.substr(7, end - 7));
    std::set<std::string> named;
    for (std::string word; words >> word;) {
        size_t slash = word.find('/');
        if (slash == 0 || slash == std::string::npos || slash + 1 == word.size() ||
            word.find('/', slash + 1) != std::string::npos)
            fail("the row of " + key + " names " + word + ", which is no FIGURE/EDGE");
        named.insert(word);
    }
    if (named.empty())
        fail("the row of " + key + " names no missing figures: " + reason);
    return named;
}

std::string miss_reason(const std::vector<std::string>& misses, const std::string& worst, const std::string& run)
{
    return "misses " + joined(misses) + "; worst: " + worst + " (run " + run + ")";
}

ListingCheck check_listing(const std::vector<JudgedItem>& items, const std::vector<PendingRow>& rows,
                           const std::string& kind, const std::string& pattern, const std::string& pending_path,
                           const std::set<std::string>* scope, const std::map<std::string, std::string>& left_out)
{
    std::regex shape(pattern);
    std::map<std::string, const PendingRow*> listed;
    std::map<std::string, std::set<std::string>> named;
    ListingCheck check;
    for (const PendingRow& row : rows) {
        if (!of_kind(row.key, kind))
            continue;
        std::string where = pending_path + ":" + std::to_string(row.line);
        if (!std::regex_match(row.key, shape)) {
            check.failing.push_back(row.key);
            check.messages.push_back(where + ": row " + row.key + " is not a " + kind + ": key of the form " +
                                     pattern);
            continue;
        }
        if (!listed.emplace(row.key, &row).second) {
            check.failing.push_back(row.key);
            check.messages.push_back(where + ": row " + row.key + " stands twice");
            continue;
        }
        try {
            named[row.key] = named_misses(row.key, row.reason);
        } catch (const Error& error) {
            check.failing.push_back(row.key);
            check.messages.push_back(where + ": " + error.what());
        }
    }

    std::set<std::string> measured;
    for (const JudgedItem& item : items) {
        if (!measured.insert(item.key).second)
            fail("item " + item.key + " was judged twice");
        auto row = listed.find(item.key);
        if (!item.holds && row == listed.end()) {
            check.failing.push_back(item.key);
            check.messages.push_back(item.key + " misses and is not listed in " + pending_path + ": " + item.reason);
            continue;
        }
        if (row == listed.end())
            continue;
        std::string where = pending_path + ":" + std::to_string(row->second->line) + ": " + item.key;
        if (item.holds) {
            check.failing.push_back(item.key);
            check.messages.push_back(where + " holds on every figure, so its row is stale");
            continue;
        }
        auto figures = named.find(item.key);
        if (figures == named.end())
            continue;
        std::string differs = named_differ(item.misses, figures->second);
        if (differs.empty()) {
            ++check.listed_misses;
            continue;
        }
        check.failing.push_back(item.key);
        check.messages.push_back(where + " " + differs + "; now it " + item.reason);
    }
    for (const auto& [key, row] : listed) {
        if (measured.count(key))
            continue;
        std::string where = pending_path + ":" + std::to_string(row->line) + ": " + key;
        auto dropped = left_out.find(key);
        if (dropped != left_out.end()) {
            check.failing.push_back(key);
            check.messages.push_back(where + " is listed, but the run left it out (" + dropped->second +
                                     "), so it stands under that cell's row instead");
        } else if (scope != nullptr && !scope->count(key)) {
            check.outside.push_back(key);
        } else {
            check.failing.push_back(key);
            check.messages.push_back(where + " is listed but was not measured by this run");
        }
    }
    return check;
}

std::string missing_rows(const std::vector<JudgedItem>& items)
{
    std::string rows;
    for (const JudgedItem& item : items)
        if (!item.holds)
            rows += item.key + "  " + item.reason + "\n";
    return rows;
}

std::string replace_rows(const std::string& pending, const std::string& pending_path, const std::string& rows,
                         const std::string& rows_path, const std::string& kind)
{
    std::string new_rows;
    for (const PendingRow& row : parse_pending(rows, rows_path)) {
        if (!of_kind(row.key, kind))
            fail_at(rows_path, row.line, "row " + row.key + " is not a " + kind + ": row");
        new_rows += row.key + "  " + row.reason + "\n";
    }
    parse_pending(pending, pending_path);

    std::string out;
    bool placed = false;
    std::istringstream in(pending);
    std::string line;
    while (std::getline(in, line)) {
        size_t first = line.find_first_not_of(" \t\r");
        bool row_of_kind = first != std::string::npos && line[first] != '#' && of_kind(line.substr(first), kind);
        if (!row_of_kind) {
            out += line + "\n";
            continue;
        }
        if (!placed)
            out += new_rows;
        placed = true;
    }
    if (!placed)
        out += new_rows;
    return out;
}

std::string presence_row(const std::string& cell, const std::string& corner)
{
    return "library:liberty:" + cell + "/" + corner + "/present";
}

CellSelection select_by_cells(const std::vector<std::pair<std::string, std::vector<std::string>>>& items,
                              const std::set<std::string>& liberty_cells, const std::string& corner,
                              const std::set<std::string>& pending_keys, const std::string& noun)
{
    CellSelection selection;
    std::set<std::string> kept_keys, rows_missing;
    std::map<std::string, std::string> dropped;
    std::vector<std::string> dropped_order;
    for (size_t n = 0; n < items.size(); ++n) {
        const auto& [key, cells] = items[n];
        std::string missing;
        for (const std::string& cell : cells)
            if (missing.empty() && !liberty_cells.count(cell))
                missing = cell;
        if (missing.empty()) {
            selection.kept.push_back(n);
            kept_keys.insert(key);
            continue;
        }
        std::string row = presence_row(missing, corner);
        if (dropped.emplace(key, missing + " is not in the written Liberty (" + row + ")").second)
            dropped_order.push_back(key);
        if (!pending_keys.count(row) && rows_missing.insert(row).second)
            selection.missing_rows.push_back(row);
    }
    for (const std::string& key : dropped_order) {
        bool partly = kept_keys.count(key) > 0;
        selection.dropped.push_back(noun + " " + key + (partly ? " partly" : "") + " left out: " + dropped.at(key));
        if (!partly)
            selection.left_out[key] = dropped.at(key);
    }
    return selection;
}

}  // namespace headtail
