// A temporary folder for one test, removed when the test ends.
#pragma once

#include "kit/error.hpp"

#include <cstdlib>
#include <filesystem>
#include <string>

class TemporaryFolder {
public:
    TemporaryFolder()
    {
        std::string pattern = (std::filesystem::temp_directory_path() / "headtail_test_XXXXXX").string();
        if (mkdtemp(pattern.data()) == nullptr)
            headtail::fail("cannot create a temporary folder");
        path = pattern;
    }
    ~TemporaryFolder() { std::filesystem::remove_all(path); }
    std::filesystem::path path;

    std::string write(const std::string& name, const std::string& text) const
    {
        std::string file = (path / name).string();
        headtail::write_atomically(file, text);
        return file;
    }
};
