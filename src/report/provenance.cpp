#include "report/provenance.hpp"

#include "kit/error.hpp"
#include "kit/hash.hpp"
#include "kit/process.hpp"

#include <algorithm>
#include <regex>
#include <sstream>

namespace headtail {

namespace {

std::string digest_of(const std::vector<std::pair<std::string, std::string>>& ids)
{
    std::string material;
    for (const auto& [input, id] : ids)
        material += input + " " + id + "\n";
    return sha256_hex(material);
}

std::string joined(const std::vector<std::string>& names)
{
    std::string out;
    for (size_t k = 0; k < names.size(); ++k)
        out += (k == 0 ? "" : k + 1 == names.size() ? " and " : ", ") + names[k];
    return out;
}

// git's name of an input: a folder without its slash
std::string git_path(const std::string& input)
{
    return input.back() == '/' ? input.substr(0, input.size() - 1) : input;
}

}  // namespace

const std::vector<std::string>& digest_inputs()
{
    static const std::vector<std::string> inputs{"src/",   "decks/", "sta/", "cells/",
                                                 "wires/", "plans/", "spec/", "CMakeLists.txt"};
    return inputs;
}

InputDigest commit_digest(const std::string& repository, const std::string& commit)
{
    ProgramOutput top = program_output({"git", "rev-parse", "--show-toplevel"}, repository);
    if (top.status == 127)
        fail("git cannot be run, so the input digest of " + repository + " cannot be computed");
    if (top.status != 0)
        fail(repository + " is no git work tree, so its input digest cannot be computed");
    InputDigest digest;
    for (const std::string& input : digest_inputs()) {
        ProgramOutput id = program_output({"git", "rev-parse", "--verify", "--quiet", commit + ":" + git_path(input)},
                                          repository);
        if (id.status != 0 || id.out.empty())
            fail("commit " + commit + " of " + repository + " has no " + input + ", so its input digest cannot be computed");
        digest.ids.push_back({input, id.out});
    }
    digest.digest = digest_of(digest.ids);
    return digest;
}

std::vector<std::string> changed_inputs(const std::string& repository)
{
    // -z keeps names with spaces or other quoted characters as they are
    std::vector<std::string> arguments{"git", "status", "--porcelain", "-z", "--untracked-files=all", "--"};
    for (const std::string& input : digest_inputs())
        arguments.push_back(git_path(input));
    ProgramOutput status = program_output(arguments, repository);
    if (status.status == 127)
        fail("git cannot be run, so the inputs of " + repository + " cannot be checked for changes");
    if (status.status != 0)
        fail(repository + " is no git work tree, so its inputs cannot be checked for changes");
    // entries "XY path", and after a rename or copy the entry of the original path
    std::vector<std::string> paths;
    std::istringstream entries(status.out);
    std::string entry;
    bool original = false;
    while (std::getline(entries, entry, '\0')) {
        if (original) {
            paths.push_back(entry);
            original = false;
        } else if (entry.size() >= 4) {
            paths.push_back(entry.substr(3));
            original = entry[0] == 'R' || entry[0] == 'C';
        }
    }
    std::vector<std::string> changed;
    for (const std::string& path : paths) {
        for (const std::string& input : digest_inputs()) {
            bool inside = input.back() == '/' ? path.compare(0, input.size(), input) == 0 : path == input;
            if (inside && std::find(changed.begin(), changed.end(), input) == changed.end())
                changed.push_back(input);
        }
    }
    return changed;
}

std::string digest_lines(const InputDigest& digest, const std::string& indent)
{
    std::string out = indent + "Inputs of the run by git object id, and their SHA-256:\n";
    for (const auto& [input, id] : digest.ids)
        out += indent + "  " + input + " " + id + "\n";
    out += indent + "  input digest " + digest.digest + "\n";
    return out;
}

InputDigest read_digest(const std::string& text, const std::string& path)
{
    static const std::regex total("\\binput digest ([0-9a-f]{64})\\b");
    std::smatch found;
    if (!std::regex_search(text, found, total))
        fail(path + ": its header carries no input digest");
    InputDigest digest;
    digest.digest = found[1].str();
    for (const std::string& input : digest_inputs()) {
        std::regex line("\\n[ \\t]*" + std::regex_replace(input, std::regex("\\."), "\\.") + " ([0-9a-f]{40,64})[ \\t]*\\n");
        std::smatch id;
        if (!std::regex_search(text, id, line))
            fail(path + ": its input digest names no git object id of " + input);
        digest.ids.push_back({input, id[1].str()});
    }
    if (digest_of(digest.ids) != digest.digest)
        fail(path + ": its input digest " + digest.digest + " is not the SHA-256 of the ids it lists");
    return digest;
}

std::vector<std::string> check_provenance(const std::vector<std::pair<std::string, std::string>>& libraries,
                                          const std::string& repository)
{
    std::vector<std::string> failures;
    if (libraries.empty())
        failures.push_back("no committed Liberty carries an input digest to check");
    InputDigest tested;
    try {
        tested = commit_digest(repository);
        std::vector<std::string> changed = changed_inputs(repository);
        if (!changed.empty())
            failures.push_back(joined(changed) + " of " + repository +
                               " hold uncommitted changes, so the code under test is no commit");
    } catch (const Error& error) {
        failures.push_back(error.what());
        return failures;
    }
    for (const auto& [path, text] : libraries) {
        InputDigest written;
        try {
            written = read_digest(text, path);
        } catch (const Error& error) {
            failures.push_back(error.what());
            continue;
        }
        if (written.digest == tested.digest)
            continue;
        std::vector<std::string> moved;
        for (size_t k = 0; k < written.ids.size(); ++k)
            if (written.ids[k].second != tested.ids.at(k).second)
                moved.push_back(written.ids[k].first);
        failures.push_back(path + ": written from other inputs than the commit under test, which changed " +
                           joined(moved) + "; rerun the main job on a clean tree and commit what it writes");
    }
    return failures;
}

}  // namespace headtail
