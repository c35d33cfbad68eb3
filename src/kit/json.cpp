#include "kit/json.hpp"

#include "kit/error.hpp"

#include <cmath>

namespace headtail {

using json = nlohmann::json;

json read_json_file(const std::string& path)
{
    try {
        return json::parse(read_text(path));
    } catch (const json::exception& error) {
        fail_at(path, 0, std::string("not JSON: ") + error.what());
    }
}

const json& json_member(const json& object, const std::string& key, const std::string& owner, const std::string& path)
{
    if (!object.is_object())
        fail_at(path, 0, owner + " is not an object");
    auto found = object.find(key);
    if (found == object.end())
        fail_at(path, 0, owner + " has no " + key);
    return *found;
}

double json_finite(const json& value, const std::string& where, const std::string& path)
{
    if (!value.is_number())
        fail_at(path, 0, where + " is not a number");
    double number = value.get<double>();
    if (!std::isfinite(number))
        fail_at(path, 0, where + " is not finite");
    return number;
}

}  // namespace headtail
