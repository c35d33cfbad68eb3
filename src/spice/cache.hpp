// Result cache keyed by the SHA-256 of a deck, every file it reads and the ngspice version.
#pragma once

#include "kit/hash.hpp"

#include <optional>
#include <string>
#include <vector>

namespace headtail {

// Files a deck includes or loads: .lib and .include lines (followed into the files they name),
// the .spiceinit beside it and the OSDI files that one loads. Paths are resolved against the
// deck's folder and then the search folders.
std::vector<std::string> deck_dependencies(const std::string& deck_text, const std::string& spiceinit_path,
                                           const std::vector<std::string>& search_folders,
                                           const std::string& pdk_root, const std::string& pdk);

std::string cache_key(const std::string& deck_text, const std::vector<std::string>& dependency_paths,
                      const std::string& ngspice_version);

class ResultCache {
public:
    explicit ResultCache(std::string folder);
    std::optional<std::string> load(const std::string& key) const;
    void store(const std::string& key, const std::string& result) const;   // only for runs that passed
    void discard(const std::string& key) const;

private:
    std::string folder_;
};

}  // namespace headtail
