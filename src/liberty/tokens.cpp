#include "liberty/tokens.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <cctype>

namespace headtail {

namespace {

bool is_mark(char c)
{
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ';' || c == ':' || c == ',';
}

}  // namespace

std::vector<LibertyToken> liberty_tokens(const std::string& text, const std::string& path)
{
    std::vector<LibertyToken> tokens;
    int line = 1;
    size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (c == '\n') {
            ++line;
            ++i;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (c == '\\' && i + 1 < text.size() && (text[i + 1] == '\n' || text[i + 1] == '\r')) {
            ++i;
        } else if (c == '/' && i + 1 < text.size() && text[i + 1] == '*') {
            size_t end = text.find("*/", i + 2);
            if (end == std::string::npos)
                fail_at(path, line, "comment is not closed");
            line += static_cast<int>(std::count(text.begin() + i, text.begin() + end, '\n'));
            i = end + 2;
        } else if (c == '"') {
            int start = line;
            std::string value;
            ++i;
            while (i < text.size() && text[i] != '"') {
                if (text[i] == '\\' && i + 1 < text.size())
                    value += text[i++];
                if (text[i] == '\n')
                    ++line;
                value += text[i++];
            }
            if (i >= text.size())
                fail_at(path, start, "string is not closed");
            ++i;
            tokens.push_back({LibertyToken::text, value, start});
        } else if (is_mark(c)) {
            tokens.push_back({LibertyToken::mark, std::string(1, c), line});
            ++i;
        } else {
            size_t start = i;
            while (i < text.size() && !std::isspace(static_cast<unsigned char>(text[i])) && !is_mark(text[i]) &&
                   text[i] != '"')
                ++i;
            tokens.push_back({LibertyToken::word, text.substr(start, i - start), line});
        }
    }
    return tokens;
}

}  // namespace headtail
