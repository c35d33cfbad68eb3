// A run of a plan: characterisation, wire stages and paths, all in one pool of ngspice workers.
#pragma once

#include "characterize/combinational.hpp"
#include "kit/kit.hpp"
#include "plan/plan.hpp"
#include "report/bounds.hpp"

#include <string>
#include <vector>

namespace headtail {

// What a command runs: run does everything, stages and paths time with a library already written.
enum class Mode { run, stages, paths };

// The characterisation set-up of one corner of a plan on the given first grid, with no input edge
CharacterizeSetup corner_setup(const Plan& plan, const Kit& kit, const Bounds& bounds, const Corner& corner,
                               const std::vector<double>& slews, const std::vector<double>& loads);

// Returns the exit status: 1 when a check failed or a simulation failed.
int run_plan(const std::string& plan_path, int jobs, const std::string& build, Mode mode);

// PLAN-COMMIT-DATE, the commit with +changes where tracked files differ from it
std::string run_name(const std::string& plan);

}  // namespace headtail
