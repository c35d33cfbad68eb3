#include "spice/cache.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <filesystem>
#include <set>
#include <sstream>

namespace headtail {

namespace fs = std::filesystem;

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), ::tolower);
    return text;
}

std::string strip_quotes(std::string text)
{
    if (text.size() >= 2 && (text.front() == '\'' || text.front() == '"'))
        text = text.substr(1, text.size() - 2);
    return text;
}

std::string expand(std::string text, const std::string& pdk_root, const std::string& pdk)
{
    for (auto [name, value] : {std::pair<std::string, std::string>{"$PDK_ROOT", pdk_root}, {"$PDK", pdk}}) {
        size_t position;
        while ((position = text.find(name)) != std::string::npos)
            text.replace(position, name.size(), value);
    }
    return text;
}

std::string resolve(const std::string& name, const std::string& from_folder, const std::vector<std::string>& search)
{
    fs::path path(name);
    if (path.is_absolute()) {
        if (!fs::is_regular_file(path))
            fail("included file " + name + " does not exist");
        return path.lexically_normal().string();
    }
    std::vector<std::string> folders{from_folder};
    folders.insert(folders.end(), search.begin(), search.end());
    for (const std::string& folder : folders) {
        fs::path candidate = fs::path(folder) / name;
        if (fs::is_regular_file(candidate))
            return candidate.lexically_normal().string();
    }
    fail("included file " + name + " is not found beside " + from_folder + " nor on the search path");
}

void follow(const std::string& text, const std::string& folder, const std::vector<std::string>& search,
            std::set<std::string>& found)
{
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        keyword = lower(keyword);
        if (keyword != ".lib" && keyword != ".include" && keyword != ".inc")
            continue;
        if (name.empty())
            continue;
        // ".lib SECTION" inside a library file opens a section and names no file
        std::string section;
        words >> section;
        if (keyword == ".lib" && section.empty())
            continue;
        std::string path = resolve(strip_quotes(name), folder, search);
        if (found.insert(path).second)
            follow(read_text(path), fs::path(path).parent_path().string(), search, found);
    }
}

}  // namespace

std::vector<std::string> deck_dependencies(const std::string& deck_text, const std::string& spiceinit_path,
                                           const std::vector<std::string>& search_folders,
                                           const std::string& pdk_root, const std::string& pdk)
{
    std::set<std::string> found;
    found.insert(spiceinit_path);
    std::istringstream init(read_text(spiceinit_path));
    std::string line;
    while (std::getline(init, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        if (keyword == "osdi" && !name.empty())
            found.insert(resolve(expand(strip_quotes(name), pdk_root, pdk), ".", {}));
    }
    follow(deck_text, ".", search_folders, found);
    return {found.begin(), found.end()};
}

std::string cache_key(const std::string& deck_text, const std::vector<std::string>& dependency_paths,
                      const std::string& ngspice_version)
{
    // contents only, so the key does not depend on where the kit is installed
    std::vector<std::string> digests;
    for (const std::string& path : dependency_paths)
        digests.push_back(sha256_hex(read_text(path)));
    std::sort(digests.begin(), digests.end());
    std::string material = "deck\n" + deck_text + "\nngspice\n" + ngspice_version + "\nfiles\n";
    for (const std::string& digest : digests)
        material += digest + "\n";
    return sha256_hex(material);
}

ResultCache::ResultCache(std::string folder) : folder_(std::move(folder)) {}

std::optional<std::string> ResultCache::load(const std::string& key) const
{
    fs::path path = fs::path(folder_) / (key + ".txt");
    if (!fs::is_regular_file(path))
        return std::nullopt;
    return read_text(path.string());
}

void ResultCache::store(const std::string& key, const std::string& result) const
{
    write_atomically((fs::path(folder_) / (key + ".txt")).string(), result);
}

void ResultCache::discard(const std::string& key) const
{
    fs::remove(fs::path(folder_) / (key + ".txt"));
}

}  // namespace headtail
