#include "plan/logic.hpp"

#include "kit/error.hpp"

#include <cctype>
#include <vector>

namespace headtail {

struct LogicExpression::Node {
    char op = 0;             // n pin, c constant, ! not, & and, ^ xor, | or
    std::string pin;
    int constant = 0;
    std::vector<std::shared_ptr<const Node>> operands;
};

namespace {

using NodePtr = std::shared_ptr<const LogicExpression::Node>;

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePtr parse()
    {
        NodePtr node = parse_or();
        skip();
        if (at_ < text_.size())
            garbled("unexpected '" + std::string(1, text_[at_]) + "'");
        return node;
    }

private:
    const std::string& text_;
    size_t at_ = 0;

    [[noreturn]] void garbled(const std::string& what)
    {
        fail("logic expression \"" + text_ + "\" is garbled at character " + std::to_string(at_ + 1) + ": " + what);
    }

    void skip()
    {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    bool take(const std::string& ops)
    {
        skip();
        if (at_ < text_.size() && ops.find(text_[at_]) != std::string::npos) {
            ++at_;
            return true;
        }
        return false;
    }

    NodePtr binary(char op, NodePtr left, NodePtr right)
    {
        auto node = std::make_shared<LogicExpression::Node>();
        node->op = op;
        node->operands = {std::move(left), std::move(right)};
        return node;
    }

    NodePtr parse_or()
    {
        NodePtr left = parse_xor();
        while (take("|+"))
            left = binary('|', left, parse_xor());
        return left;
    }

    NodePtr parse_xor()
    {
        NodePtr left = parse_and();
        while (take("^"))
            left = binary('^', left, parse_and());
        return left;
    }

    NodePtr parse_and()
    {
        NodePtr left = parse_not();
        while (take("&*"))
            left = binary('&', left, parse_not());
        return left;
    }

    NodePtr parse_not()
    {
        if (take("!")) {
            auto node = std::make_shared<LogicExpression::Node>();
            node->op = '!';
            node->operands = {parse_not()};
            return node;
        }
        NodePtr node = parse_primary();
        while (take("'")) {
            auto inverted = std::make_shared<LogicExpression::Node>();
            inverted->op = '!';
            inverted->operands = {node};
            node = inverted;
        }
        return node;
    }

    NodePtr parse_primary()
    {
        skip();
        if (at_ >= text_.size())
            garbled("an operand is missing");
        char c = text_[at_];
        if (c == '(') {
            ++at_;
            NodePtr inner = parse_or();
            if (!take(")"))
                garbled("a ')' is missing");
            return inner;
        }
        auto node = std::make_shared<LogicExpression::Node>();
        if (c == '0' || c == '1') {
            ++at_;
            node->op = 'c';
            node->constant = c - '0';
            return node;
        }
        if (!(std::isalpha(static_cast<unsigned char>(c)) || c == '_'))
            garbled("'" + std::string(1, c) + "' starts no operand");
        size_t begin = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        node->op = 'n';
        node->pin = text_.substr(begin, at_ - begin);
        return node;
    }
};

void collect(const LogicExpression::Node& node, std::set<std::string>& pins)
{
    if (node.op == 'n')
        pins.insert(node.pin);
    for (const NodePtr& operand : node.operands)
        collect(*operand, pins);
}

int value_of(const LogicExpression::Node& node, const std::map<std::string, int>& levels, const std::string& text)
{
    switch (node.op) {
    case 'c': return node.constant;
    case 'n': {
        auto level = levels.find(node.pin);
        if (level == levels.end())
            fail("logic expression \"" + text + "\" reads " + node.pin + ", which has no level");
        return level->second ? 1 : 0;
    }
    case '!': return 1 - value_of(*node.operands[0], levels, text);
    case '&': return value_of(*node.operands[0], levels, text) & value_of(*node.operands[1], levels, text);
    case '^': return value_of(*node.operands[0], levels, text) ^ value_of(*node.operands[1], levels, text);
    default: return value_of(*node.operands[0], levels, text) | value_of(*node.operands[1], levels, text);
    }
}

}  // namespace

LogicExpression::LogicExpression(const std::string& text) : text_(text)
{
    root_ = Parser(text_).parse();
}

std::set<std::string> LogicExpression::pins() const
{
    std::set<std::string> pins;
    if (root_)
        collect(*root_, pins);
    return pins;
}

int LogicExpression::evaluate(const std::map<std::string, int>& levels) const
{
    if (!root_)
        fail("an empty logic expression has no value");
    return value_of(*root_, levels, text_);
}

}  // namespace headtail
