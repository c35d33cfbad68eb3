// Names and pin connections of the structural Verilog that the views write.
#pragma once

#include <string>
#include <vector>

namespace headtail {

// [A-Za-z_][A-Za-z0-9_]*, so a name needs no escaping in Verilog, SDC or SPEF
bool verilog_identifier(const std::string& name);

// what names the kind of name in the message, for example "module name"
void check_identifier(const std::string& name, const std::string& what);

// Refuses an empty list, a name that is not an identifier and a repeated name; kind is "stage" or "path".
void check_names(const std::vector<std::string>& names, const std::string& kind);

// .PIN(NET)
std::string connection(const std::string& pin, const std::string& net);

}  // namespace headtail
