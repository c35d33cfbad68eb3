#include "report/pending.hpp"

#include "kit/error.hpp"

#include <sstream>

namespace headtail {

namespace {

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.compare(0, prefix.size(), prefix) == 0;
}

bool ends_with(const std::string& text, const std::string& suffix)
{
    return text.size() >= suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

}  // namespace

std::vector<PendingRow> parse_pending(const std::string& text, const std::string& path)
{
    std::vector<PendingRow> rows;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;
        size_t gap = line.find_first_of(" \t", first);
        PendingRow row;
        row.line = number;
        row.key = line.substr(first, gap == std::string::npos ? std::string::npos : gap - first);
        if (gap != std::string::npos) {
            size_t reason = line.find_first_not_of(" \t", gap);
            if (reason != std::string::npos)
                row.reason = line.substr(reason);
        }
        while (!row.reason.empty() && (row.reason.back() == '\r' || row.reason.back() == ' '))
            row.reason.pop_back();
        if (row.reason.empty())
            fail_at(path, number, "row " + row.key + " gives no reason");
        if (row.key.find(':') == std::string::npos)
            fail_at(path, number, "row key " + row.key + " has no NAME:CHECK form");
        rows.push_back(row);
    }
    return rows;
}

std::vector<PendingRow> read_pending(const std::string& path)
{
    return parse_pending(read_text(path), path);
}

RowKind classify(const PendingRow& row, const std::string& path)
{
    const std::string& key = row.key;
    for (const char* accuracy : {"headtail:reference", "headtail:arcs", "library:reference", "library:arcs", "unseen:",
                                 "median:", "paths:", "wire:", "energy:", "accuracy:", "slack:"})
        if (starts_with(key, accuracy))
            return RowKind::accuracy;
    if ((starts_with(key, "headtail:liberty:") || starts_with(key, "library:liberty:")) && ends_with(key, "/present"))
        return RowKind::presence;
    if (starts_with(key, "unbuilt:"))
        return RowKind::unbuilt;
    if (starts_with(key, "budget:"))
        return RowKind::budget;
    if (starts_with(key, "stage:"))
        return RowKind::stage;
    if (starts_with(key, "path:"))
        return RowKind::path;
    if (starts_with(key, "skip:"))
        return RowKind::skip;
    if (starts_with(key, "headtail:") || starts_with(key, "library:"))
        return RowKind::signoff;
    fail_at(path, row.line, "row " + key + " is of no known kind (unbuilt:, budget:, stage:, path:, skip:, headtail:, "
                            "library: or an accuracy key)");
}

void check_pending(const std::vector<PendingRow>& rows, const std::string& path)
{
    std::string accuracy;
    for (const PendingRow& row : rows)
        if (classify(row, path) == RowKind::accuracy)
            accuracy += "\n  " + path + ":" + std::to_string(row.line) + ": " + row.key;
    if (!accuracy.empty())
        fail("accuracy rows may not stand on the pending list:" + accuracy);
}

}  // namespace headtail
