// Tokens of a Liberty file: names and numbers, quoted strings and punctuation, with their lines.
#pragma once

#include <string>
#include <vector>

namespace headtail {

struct LibertyToken {
    enum Kind { word, text, mark } kind;
    std::string value;
    int line;
};

// Comments are dropped and a backslash before a line break joins the lines; an unclosed comment or
// string fails with the line named.
std::vector<LibertyToken> liberty_tokens(const std::string& text, const std::string& path);

}  // namespace headtail
