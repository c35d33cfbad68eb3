// The pending list: every unmet figure and every part not built yet, one row each.
#pragma once

#include <string>
#include <vector>

namespace headtail {

struct PendingRow {
    std::string key;
    std::string reason;
    int line = 0;
};

enum class RowKind { unbuilt, presence, signoff, budget, stage, path, skip, accuracy };

std::vector<PendingRow> read_pending(const std::string& path);
std::vector<PendingRow> parse_pending(const std::string& text, const std::string& path);

// Accuracy rows (kit median, unseen points, timed paths, wire models, energy) may never be pending.
RowKind classify(const PendingRow& row, const std::string& path);

// Fails naming every accuracy row on the list.
void check_pending(const std::vector<PendingRow>& rows, const std::string& path);

}  // namespace headtail
