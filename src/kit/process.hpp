// A program's standard output, for the short queries that the kit makes of git.
#pragma once

#include <string>
#include <vector>

namespace headtail {

struct ProgramOutput {
    int status = 0;        // exit status, 127 where the program could not be started
    std::string out;       // standard output, trailing newlines removed
};

// Runs the program, found on PATH, in folder with standard error discarded.
ProgramOutput program_output(const std::vector<std::string>& arguments, const std::string& folder);

}  // namespace headtail
