// Each folder under src/ includes only folders on its own floor or below, in the order of the Layout
// table of the architecture, so the data flow reads from the bottom up.
#include "kit/error.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <string>
#include <vector>

using namespace headtail;
namespace fs = std::filesystem;

namespace {

// bottom floor first
const std::vector<std::string> floors{"kit",     "plan", "report", "spice", "wire", "liberty",
                                      "characterize", "sta", "stage", "path", "app"};

int floor_of(const std::string& folder)
{
    for (size_t n = 0; n < floors.size(); ++n)
        if (floors[n] == folder)
            return static_cast<int>(n);
    return -1;
}

// "file:line: include" of every project include that reaches a floor above its file's, or a folder
// that the table lacks
std::vector<std::string> upward_includes(const fs::path& source)
{
    static const std::regex include("#include \"([a-z_]+)/[^\"]+\"");
    std::vector<std::string> found;
    for (const auto& entry : fs::recursive_directory_iterator(source)) {
        if (!entry.is_regular_file())
            continue;
        std::string own = fs::relative(entry.path(), source).begin()->string();
        std::ifstream in(entry.path());
        std::string line;
        int number = 0;
        while (std::getline(in, line)) {
            ++number;
            std::smatch match;
            if (!std::regex_search(line, match, include))
                continue;
            int from = floor_of(own), to = floor_of(match[1].str());
            if (from < 0 || to < 0 || to > from)
                found.push_back(entry.path().string() + ":" + std::to_string(number) + ": " + line);
        }
    }
    return found;
}

}  // namespace

TEST(Layout, NoFolderIncludesOneAboveIt)
{
    ASSERT_TRUE(fs::is_directory("src"));
    std::vector<std::string> found = upward_includes("src");
    for (const std::string& line : found)
        ADD_FAILURE() << line;
}

// The check itself, on a copy that includes a floor above and a folder the table lacks
TEST(Layout, UpwardIncludeIsFound)
{
    TemporaryFolder folder;
    fs::path root = folder.path;
    fs::create_directories(root / "characterize");
    fs::create_directories(root / "spice");
    std::ofstream(root / "characterize" / "driver_shape.cpp") << "#include \"path/path.hpp\"\n#include \"kit/kit.hpp\"\n";
    std::ofstream(root / "spice" / "deck.hpp") << "#include \"model/cell.hpp\"\n";
    std::vector<std::string> found = upward_includes(root);
    ASSERT_EQ(found.size(), 2u);
    std::sort(found.begin(), found.end());
    EXPECT_NE(found[0].find("characterize/driver_shape.cpp:1: #include \"path/path.hpp\""), std::string::npos);
    EXPECT_NE(found[1].find("spice/deck.hpp:1: #include \"model/cell.hpp\""), std::string::npos);
}
