#include "spice/measure.hpp"

#include "kit/error.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>

namespace headtail {

namespace {

// Reads the key=value fields left in words, refusing a garbled field, a repeated key, a key outside
// wanted (when given) and a value that is not a finite number.
std::map<std::string, double> read_fields(std::istringstream& words, const std::set<std::string>* wanted,
                                          const std::string& source, int number)
{
    std::map<std::string, double> values;
    std::string word;
    while (words >> word) {
        size_t equal = word.find('=');
        if (equal == std::string::npos || equal == 0)
            fail_at(source, number, "garbled field '" + word + "'");
        std::string key = word.substr(0, equal);
        std::string text = word.substr(equal + 1);
        if (wanted != nullptr && !wanted->count(key))
            fail_at(source, number, "unexpected field " + key);
        if (values.count(key))
            fail_at(source, number, "field " + key + " is printed twice");
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(text.c_str(), &end);
        if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail_at(source, number, "garbled value " + key + "=" + text);
        values[key] = value;
    }
    return values;
}

// Lines that start with the tag and a space, each with its line number and the text after the tag.
std::vector<std::pair<int, std::string>> lines_with_tag(const std::string& log, const std::string& tag)
{
    std::vector<std::pair<int, std::string>> lines;
    std::istringstream in(log);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.compare(0, tag.size() + 1, tag + " ") == 0)
            lines.emplace_back(number, line);
    }
    return lines;
}

}  // namespace

double TaggedPoint::at(const std::string& key) const
{
    auto found = values.find(key);
    if (found == values.end())
        fail("point " + std::to_string(index) + " has no value " + key);
    return found->second;
}

void check_log(const std::string& log, const std::string& source)
{
    std::istringstream in(log);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.find("Error") != std::string::npos || line.find("ERROR") != std::string::npos ||
            line.find("failed") != std::string::npos)
            fail_at(source, number, "ngspice reported: " + line);
    }
}

std::vector<TaggedPoint> parse_tagged(const std::string& log, const std::string& tag, int points,
                                      const std::vector<std::string>& keys, const std::string& source)
{
    std::vector<TaggedPoint> result(points);
    std::vector<bool> seen(points, false);
    std::set<std::string> wanted(keys.begin(), keys.end());
    for (const auto& [number, line] : lines_with_tag(log, tag)) {
        std::istringstream words(line.substr(tag.size() + 1));
        std::string index_text;
        words >> index_text;
        char* end = nullptr;
        long index = std::strtol(index_text.c_str(), &end, 10);
        if (index_text.empty() || *end != '\0' || index < 0 || index >= points)
            fail_at(source, number, "tagged line has no valid point index: " + line);
        if (seen[index])
            fail_at(source, number, "point " + std::to_string(index) + " is printed twice");
        TaggedPoint point;
        point.index = static_cast<int>(index);
        point.values = read_fields(words, &wanted, source, number);
        for (const std::string& key : keys)
            if (!point.values.count(key))
                fail_at(source, number, "point " + std::to_string(index) + " lacks field " + key);
        seen[index] = true;
        result[index] = point;
    }
    for (int index = 0; index < points; ++index)
        if (!seen[index])
            fail_at(source, 0, "point " + std::to_string(index) + " of " + std::to_string(points) + " is missing");
    return result;
}

double TaggedRecord::at(const std::string& key) const
{
    auto found = values.find(key);
    if (found == values.end())
        fail("line " + std::to_string(line) + " has no value " + key);
    return found->second;
}

std::vector<TaggedRecord> parse_records(const std::string& log, const std::string& tag,
                                        const std::vector<RecordForm>& forms, const std::string& source)
{
    std::vector<TaggedRecord> records;
    for (const auto& [number, line] : lines_with_tag(log, tag)) {
        std::istringstream words(line.substr(tag.size() + 1));
        TaggedRecord record;
        record.line = number;
        words >> record.kind;
        const RecordForm* form = nullptr;
        for (const RecordForm& candidate : forms)
            if (candidate.kind == record.kind)
                form = &candidate;
        if (form == nullptr)
            fail_at(source, number, "tagged line of unknown kind: " + line);
        for (int i = 0; i < form->indexes; ++i) {
            std::string text;
            words >> text;
            char* end = nullptr;
            errno = 0;
            long index = std::strtol(text.c_str(), &end, 10);
            if (text.empty() || *end != '\0' || errno == ERANGE || index < 0 || index > 1000000)
                fail_at(source, number, "tagged line has no valid index " + std::to_string(i + 1) + ": " + line);
            record.indexes.push_back(static_cast<int>(index));
        }
        record.values = read_fields(words, nullptr, source, number);
        bool matched = false;
        for (const auto& keys : form->key_sets) {
            std::set<std::string> wanted(keys.begin(), keys.end());
            if (wanted.size() != record.values.size())
                continue;
            bool all = true;
            for (const std::string& key : keys)
                all = all && record.values.count(key) != 0;
            matched = matched || all;
        }
        if (!matched)
            fail_at(source, number, "the fields of this " + record.kind + " line match no form: " + line);
        records.push_back(record);
    }
    return records;
}

}  // namespace headtail
