// A run of a plan: characterisation, wire stages and paths, all in one pool of ngspice workers.
#pragma once

#include <string>

namespace headtail {

// What a command runs: run does everything, stages and paths time with a library already written.
enum class Mode { run, stages, paths };

// Returns the exit status: 1 when a check failed or a simulation failed.
int run_plan(const std::string& plan_path, int jobs, const std::string& build, Mode mode);

// PLAN-COMMIT-DATE, the commit with +changes where tracked files differ from it
std::string run_name(const std::string& plan);

}  // namespace headtail
