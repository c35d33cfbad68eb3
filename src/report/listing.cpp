#include "report/listing.hpp"

#include "kit/error.hpp"

#include <map>
#include <regex>
#include <set>
#include <sstream>

namespace headtail {

namespace {

bool of_kind(const std::string& key, const std::string& kind)
{
    return key.compare(0, kind.size() + 1, kind + ":") == 0;
}

}  // namespace

ListingCheck check_listing(const std::vector<JudgedItem>& items, const std::vector<PendingRow>& rows,
                           const std::string& kind, const std::string& pattern, const std::string& pending_path,
                           const std::set<std::string>* scope)
{
    std::regex shape(pattern);
    std::map<std::string, const PendingRow*> listed;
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
        }
    }

    std::set<std::string> measured;
    for (const JudgedItem& item : items) {
        if (!measured.insert(item.key).second)
            fail("item " + item.key + " was judged twice");
        bool is_listed = listed.count(item.key) > 0;
        if (!item.holds && !is_listed) {
            check.failing.push_back(item.key);
            check.messages.push_back(item.key + " misses and is not listed in " + pending_path + ": " + item.reason);
        } else if (item.holds && is_listed) {
            check.failing.push_back(item.key);
            check.messages.push_back(pending_path + ":" + std::to_string(listed.at(item.key)->line) + ": " +
                                     item.key + " holds on every figure, so its row is stale");
        } else if (!item.holds) {
            ++check.listed_misses;
        }
    }
    for (const auto& [key, row] : listed) {
        if (scope != nullptr && !scope->count(key)) {
            check.outside.push_back(key);
            continue;
        }
        if (!measured.count(key)) {
            check.failing.push_back(key);
            check.messages.push_back(pending_path + ":" + std::to_string(row->line) + ": " + key +
                                     " is listed but was not measured by this run");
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

}  // namespace headtail
