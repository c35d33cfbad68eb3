#include "sta/run.hpp"

#include "kit/error.hpp"
#include "kit/json.hpp"
#include "spice/runner.hpp"

#include <algorithm>
#include <filesystem>
#include <sstream>

namespace headtail {

namespace fs = std::filesystem;

const std::vector<std::string>& timed_calculators()
{
    static const std::vector<std::string> calculators{"dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima",
                                                      "ccs_ceff"};
    return calculators;
}

void check_signoff_calculator(const std::string& calculator, const std::string& bounds)
{
    const auto& calculators = timed_calculators();
    if (std::find(calculators.begin(), calculators.end(), calculator) == calculators.end())
        fail("the sign-off calculator " + calculator + " of " + bounds + " is not one that the timing scripts time");
}

std::string run_sta(const StaScript& script, const std::string& folder, const std::string& base)
{
    fs::create_directories(folder);
    std::string json = base + ".json";
    std::string log_path = base + ".sta.log";
    fs::remove(json);

    std::vector<std::pair<std::string, std::string>> environment;
    for (const auto& [name, value] : script.settings)
        environment.emplace_back(script.prefix + "_" + name, value);
    environment.emplace_back(script.prefix + "_JSON", json);
    fs::path file = fs::path(script.script).is_absolute() ? fs::path(script.script)
                                                           : fs::current_path() / "sta" / script.script;
    if (!fs::is_regular_file(file))
        fail("no timing script " + file.string());
    int status = run_program({find_program("sta"), "-no_init", "-no_splash", "-exit", file.string()},
                             fs::absolute(folder).string(), log_path, environment);
    if (status != 0)
        fail("sta on " + script.script + " failed with status " + std::to_string(status) + ", see " + log_path);

    // The scripts stop on a warning of a command they capture; this also catches one printed outside.
    std::istringstream lines(read_text(log_path));
    int number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++number;
        if (line.compare(0, 7, "Warning") == 0 || line.compare(0, 5, "Error") == 0)
            fail_at(log_path, number, "sta on " + script.script + " printed: " + line);
    }
    read_json_file(json);
    return json;
}

}  // namespace headtail
