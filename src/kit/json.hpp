// Reading the JSON that the timing scripts write, with errors that name the file.
#pragma once

#include <nlohmann/json.hpp>

#include <string>

namespace headtail {

// The whole file, refused when it is no JSON
nlohmann::json read_json_file(const std::string& path);

// object[key]; owner names the object in the message
const nlohmann::json& json_member(const nlohmann::json& object, const std::string& key, const std::string& owner,
                                  const std::string& path);

// A finite number; where names the value in the message
double json_finite(const nlohmann::json& value, const std::string& where, const std::string& path);

}  // namespace headtail
