// OpenSTA runs of the timing scripts under sta/. Each script reads its settings from PREFIX_NAME
// environment variables and writes its figures as JSON. A run fails on a non-zero exit, on any
// warning or error line in its log, and on a missing or unreadable JSON file.
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace headtail {

// The delay calculators that sta/time_stages.tcl and sta/time_paths.tcl time, in their order
const std::vector<std::string>& timed_calculators();

// Fails unless the sign-off calculator that bounds names is one that the scripts time.
void check_signoff_calculator(const std::string& calculator, const std::string& bounds);

struct StaScript {
    std::string script;   // under sta/, for example time_paths.tcl, or an absolute path
    std::string prefix;   // of the environment settings, for example PATH
    std::vector<std::pair<std::string, std::string>> settings;   // NAME and value, without the prefix
};

// Runs sta in folder on the script, with PREFIX_JSON naming the JSON file base.json, and returns
// that file's path once the run passed. The log goes to base.sta.log.
std::string run_sta(const StaScript& script, const std::string& folder, const std::string& base);

}  // namespace headtail
