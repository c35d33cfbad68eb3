// Tagged measure lines of an ngspice log, and the log's error check.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace headtail {

struct TaggedPoint {
    int index = 0;
    std::map<std::string, double> values;
    double at(const std::string& key) const;
};

// Accepts only complete lines "TAG INDEX key=value ..." holding exactly the given keys,
// one for each index 0 .. points-1. Anything else fails with the source named.
std::vector<TaggedPoint> parse_tagged(const std::string& log, const std::string& tag, int points,
                                      const std::vector<std::string>& keys, const std::string& source);

// A line "TAG KIND I1 .. In key=value ..." of a deck that prints several kinds of line.
struct TaggedRecord {
    int line = 0;
    std::string kind;
    std::vector<int> indexes;
    std::map<std::string, double> values;
    double at(const std::string& key) const;
    bool has(const std::string& key) const { return values.count(key) != 0; }
};

// The kinds of line a deck may print: the count of indexes after the kind and the key sets a line
// of that kind may hold, each exactly.
struct RecordForm {
    std::string kind;
    int indexes = 0;
    std::vector<std::vector<std::string>> key_sets;
};

// Every line beginning with the tag must match one form; anything else fails with the source and
// line named. Records come back in the order of the log.
std::vector<TaggedRecord> parse_records(const std::string& log, const std::string& tag,
                                        const std::vector<RecordForm>& forms, const std::string& source);

// Any line holding "Error" or "failed" fails the run.
void check_log(const std::string& log, const std::string& source);

}  // namespace headtail
