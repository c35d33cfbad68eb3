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

// Any line holding "Error" or "failed" fails the run.
void check_log(const std::string& log, const std::string& source);

}  // namespace headtail
