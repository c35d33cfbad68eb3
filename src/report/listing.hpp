// Items of a run that stand in signoff/pending exactly while they miss, such as the wire stages
// (stage:DRIVER/FAMILY/LENGTH) and the paths (path:...). The run judges every item, writes a row
// for each miss that names every figure and edge that misses, and checks the rows of its kind on
// the pending list against what it measured.
#pragma once

#include "report/pending.hpp"

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace headtail {

struct JudgedItem {
    std::string key;                  // for example stage:sg13g2_buf_4/metal5/1000um
    bool holds = false;
    std::string reason;               // the row's reason when it misses, "misses A B; worst: ..."
    std::vector<std::string> misses;  // FIGURE/EDGE of every figure that misses, which its row must name
};

struct ListingCheck {
    std::vector<std::string> failing;   // keys, in the order of the rows and then the items
    std::vector<std::string> messages;  // one for each failing key
    int listed_misses = 0;
    std::vector<std::string> outside;   // rows of keys outside the run's scope, left to the run that has them
    bool passes() const { return failing.empty(); }
};

// Fails a miss that is not listed, a listed item that misses a figure its row does not name (an
// unlisted miss) or holds on a figure its row names (a stale row), a listed item that holds on
// every figure, a listed key that the run did not measure, a row of the kind whose key does not
// match pattern (an ECMAScript regular expression of the whole key) or whose reason names no
// missing figures, and a row that stands twice. With a scope, a listed key outside it is not the
// run's to judge and is returned in outside; without one, every listed key of the kind must be
// measured. A listed key in left_out names an item that the run left out, with the reason.
ListingCheck check_listing(const std::vector<JudgedItem>& items, const std::vector<PendingRow>& rows,
                           const std::string& kind, const std::string& pattern, const std::string& pending_path,
                           const std::set<std::string>* scope = nullptr,
                           const std::map<std::string, std::string>& left_out = {});

// The figures that a row's reason names, from its leading "misses A B;". Fails on a reason without
// them.
std::set<std::string> named_misses(const std::string& key, const std::string& reason);

// The reason of a row: "misses A B; worst: WORST (run RUN)"
std::string miss_reason(const std::vector<std::string>& misses, const std::string& worst, const std::string& run);

// Pending rows of the misses, one line each: KEY  reason
std::string missing_rows(const std::vector<JudgedItem>& items);

// The pending text with every row of the kind replaced by the rows of a rows file, which must all be
// of that kind. Comments of the rows file are left out, and the new rows take the place of the first
// old one, or go at the end.
std::string replace_rows(const std::string& pending, const std::string& pending_path, const std::string& rows,
                         const std::string& rows_path, const std::string& kind);

// The presence row of a cell at a corner: library:liberty:CELL/CORNER/present
std::string presence_row(const std::string& cell, const std::string& corner);

// Items whose cells the written Liberty holds. Each other item is left out before any view is
// written and stands under the presence row of its first missing cell, which the pending list must
// hold.
struct CellSelection {
    std::vector<size_t> kept;                    // indexes of the items kept, in order
    std::vector<std::string> dropped;            // one line for each key left out
    std::map<std::string, std::string> left_out; // key -> why it was left out
    std::vector<std::string> missing_rows;       // presence rows of missing cells that pending_keys lacks
};

// items are each a key and the cells it uses, and noun names them in the lines, for example "path".
// A key is left out when none of its items is kept.
CellSelection select_by_cells(const std::vector<std::pair<std::string, std::vector<std::string>>>& items,
                              const std::set<std::string>& liberty_cells, const std::string& corner,
                              const std::set<std::string>& pending_keys, const std::string& noun);

}  // namespace headtail
