// Errors that name the file and line they come from.
#pragma once

#include <stdexcept>
#include <string>

namespace headtail {

class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

// "file:line: message", or "file: message" when the line is unknown (0)
[[noreturn]] void fail_at(const std::string& file, int line, const std::string& message);
[[noreturn]] void fail(const std::string& message);

std::string read_text(const std::string& path);
void write_atomically(const std::string& path, const std::string& text);

}  // namespace headtail
