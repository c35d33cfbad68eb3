// Items of a run that stand in signoff/pending exactly while they miss, such as the wire stages
// (stage:DRIVER/FAMILY/LENGTH). The run judges every item, writes a row for each miss, and checks
// the rows of its kind on the pending list against what it measured.
#pragma once

#include "report/pending.hpp"

#include <set>
#include <string>
#include <vector>

namespace headtail {

struct JudgedItem {
    std::string key;      // for example stage:sg13g2_buf_4/metal5/1000um
    bool holds = false;
    std::string reason;   // the row's reason when it misses
};

struct ListingCheck {
    std::vector<std::string> failing;   // keys, in the order of the items and then the rows
    std::vector<std::string> messages;  // one for each failing key
    int listed_misses = 0;
    std::vector<std::string> outside;   // rows of keys outside the run's scope, left to the run that has them
    bool passes() const { return failing.empty(); }
};

// Fails a miss that is not listed, a listed item that holds (a stale row), a listed key that the run
// did not measure, and a row of the kind whose key does not match pattern (an ECMAScript regular
// expression of the whole key). With a scope, a listed key outside it is not the run's to judge and
// is returned in outside; without one, every listed key of the kind must be measured.
ListingCheck check_listing(const std::vector<JudgedItem>& items, const std::vector<PendingRow>& rows,
                           const std::string& kind, const std::string& pattern, const std::string& pending_path,
                           const std::set<std::string>* scope = nullptr);

// Pending rows of the misses, one line each: KEY  reason
std::string missing_rows(const std::vector<JudgedItem>& items);

// The pending text with every row of the kind replaced by the rows of a rows file, which must all be
// of that kind. Comments of the rows file are left out, and the new rows take the place of the first
// old one, or go at the end.
std::string replace_rows(const std::string& pending, const std::string& pending_path, const std::string& rows,
                         const std::string& rows_path, const std::string& kind);

}  // namespace headtail
