#include "kit/error.hpp"
#include "spice/cache.hpp"

#include "temporary_folder.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <set>
#include <string>
#include <vector>

using namespace headtail;
namespace fs = std::filesystem;

namespace {


const std::string deck =
    "* buf_4 delay\n"
    ".lib 'models.lib' mos_tt\n"
    ".include 'cells.spice'\n"
    ".end\n";

void write_kit(const fs::path& folder)
{
    write_atomically((folder / "models.lib").string(), ".lib mos_tt\n.include 'devices.inc'\n.endl mos_tt\n");
    write_atomically((folder / "devices.inc").string(), ".param toxo = 2.5e-9\n");
    write_atomically((folder / "cells.spice").string(), ".subckt sg13g2_buf_4 X A VDD VSS\n.ends\n");
    write_atomically((folder / "kit/osdi/psp103.osdi").string(), "osdi model 1\n");
    write_atomically((folder / ".spiceinit").string(), "* add OSDI\nosdi  '$PDK_ROOT/$PDK/osdi/psp103.osdi'\n");
}

std::vector<std::string> dependencies_in(const fs::path& folder)
{
    return deck_dependencies(deck, (folder / ".spiceinit").string(), {folder.string()}, folder.string(), "kit");
}

std::string key_in(const fs::path& folder, const std::string& version = "ngspice-44")
{
    return cache_key(deck, dependencies_in(folder), version);
}

}  // namespace

TEST(DeckDependencies, FindsIncludesAndOsdi)
{
    TemporaryFolder folder;
    write_kit(folder.path);

    auto found = dependencies_in(folder.path);
    std::set<std::string> got(found.begin(), found.end());
    std::set<std::string> wanted;
    for (const char* name : {".spiceinit", "models.lib", "devices.inc", "cells.spice", "kit/osdi/psp103.osdi"})
        wanted.insert((folder.path / name).lexically_normal().string());
    EXPECT_EQ(got, wanted);
}

TEST(CacheKey, FollowsEveryInput)
{
    TemporaryFolder folder;
    write_kit(folder.path);
    std::string base = key_in(folder.path);

    EXPECT_EQ(key_in(folder.path), base);
    EXPECT_NE(cache_key(deck + "* changed\n", dependencies_in(folder.path), "ngspice-44"), base);
    EXPECT_NE(key_in(folder.path, "ngspice-45"), base);

    write_atomically((folder.path / "devices.inc").string(), ".param toxo = 2.6e-9\n");
    std::string included = key_in(folder.path);
    EXPECT_NE(included, base);

    write_atomically((folder.path / "kit/osdi/psp103.osdi").string(), "osdi model 2\n");
    EXPECT_NE(key_in(folder.path), included);
}

TEST(CacheKey, SameFilesInAnotherFolder)
{
    TemporaryFolder first, second;
    write_kit(first.path);
    write_kit(second.path);
    EXPECT_EQ(key_in(first.path), key_in(second.path));
}

TEST(ResultCache, StoreThenLoad)
{
    TemporaryFolder folder;
    ResultCache cache((folder.path / "cache").string());
    std::string key = sha256_hex("deck");
    std::string result = "HT 0 d=1.25e-10 s=3.5e-11\n";

    cache.store(key, result);
    EXPECT_EQ(cache.load(key), result);
    EXPECT_EQ(cache.load(sha256_hex("other deck")), std::nullopt);
}
