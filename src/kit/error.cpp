#include "kit/error.hpp"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <unistd.h>

namespace headtail {

void fail_at(const std::string& file, int line, const std::string& message)
{
    if (line > 0)
        throw Error(file + ":" + std::to_string(line) + ": " + message);
    throw Error(file + ": " + message);
}

void fail(const std::string& message)
{
    throw Error(message);
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        fail_at(path, 0, "cannot open file");
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad())
        fail_at(path, 0, "read error");
    return text.str();
}

void write_atomically(const std::string& path, const std::string& text)
{
    namespace fs = std::filesystem;
    fs::path target(path);
    if (target.has_parent_path())
        fs::create_directories(target.parent_path());

    // write beside the target, then rename, so a reader never sees half a file
    std::string temporary = path + ".tmp." + std::to_string(::getpid());
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out)
            fail_at(temporary, 0, "cannot create file");
        out << text;
        out.flush();
        if (!out)
            fail_at(temporary, 0, "write error");
    }
    std::error_code code;
    fs::rename(temporary, target, code);
    if (code) {
        fs::remove(temporary);
        fail_at(path, 0, "cannot rename into place: " + code.message());
    }
}

}  // namespace headtail
