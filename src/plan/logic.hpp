// Boolean expressions in Liberty's syntax, as a cell description writes its functions and when
// conditions: pin names, 0 and 1, ! and a trailing ' for not, & or * for and, ^ for xor, | or + for
// or, and parentheses.
#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>

namespace headtail {

class LogicExpression {
public:
    // fails on anything it cannot parse, naming the text
    explicit LogicExpression(const std::string& text);
    LogicExpression() = default;

    const std::string& text() const { return text_; }
    bool empty() const { return !root_; }
    // the pin names it reads
    std::set<std::string> pins() const;
    // value under the given pin levels (0 or 1); fails on a pin that has no level
    int evaluate(const std::map<std::string, int>& levels) const;

    struct Node;

private:
    std::string text_;
    std::shared_ptr<const Node> root_;
};

}  // namespace headtail
