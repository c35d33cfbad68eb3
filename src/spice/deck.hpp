// Templates of SPICE decks and Yosys scripts: {{name}} fields filled from a table of values.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace headtail {

// Every field of the template must have a value; a field left unfilled is an error.
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& source);

// fill_template for a SPICE deck, which must begin with its title line
std::string render_template(const std::string& text, const std::map<std::string, std::string>& values,
                            const std::string& source);
std::string render_template_file(const std::string& path, const std::map<std::string, std::string>& values);

// SPICE number with an explicit exponent, for example 5e-12
std::string spice_number(double value);

// Values of a compose line, each in parentheses because compose reads "-1 -2" as one difference.
std::string spice_list(const std::vector<double>& values);

}  // namespace headtail
