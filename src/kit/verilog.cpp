#include "kit/verilog.hpp"

#include "kit/error.hpp"

#include <cctype>
#include <set>

namespace headtail {

bool verilog_identifier(const std::string& name)
{
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_'))
        return false;
    for (char c : name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return true;
}

void check_identifier(const std::string& name, const std::string& what)
{
    if (!verilog_identifier(name))
        fail(what + " '" + name + "' is not a Verilog identifier ([A-Za-z_][A-Za-z0-9_]*)");
}

void check_names(const std::vector<std::string>& names, const std::string& kind)
{
    if (names.empty())
        fail("no " + kind + "s to write");
    std::set<std::string> seen;
    for (const std::string& name : names) {
        check_identifier(name, kind + " name");
        if (!seen.insert(name).second)
            fail(kind + " " + name + " appears twice");
    }
}

std::string connection(const std::string& pin, const std::string& net)
{
    return "." + pin + "(" + net + ")";
}

}  // namespace headtail
