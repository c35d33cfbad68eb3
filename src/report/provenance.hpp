// The digest of the main job's inputs: the git object ids of the folders and the file that decide
// what a run writes, in a fixed order, and the SHA-256 of those ids. The library headers carry it,
// and the same-run check sets it against the commit under test. It needs no history, so a rebase,
// a squash or a shallow clone that keeps the inputs byte for byte gives the same digest.
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace headtail {

struct InputDigest {
    std::vector<std::pair<std::string, std::string>> ids;   // input and its git object id, in input order
    std::string digest;
};

// src/ decks/ sta/ cells/ wires/ plans/ spec/ and CMakeLists.txt
const std::vector<std::string>& digest_inputs();

// Of the commit's trees; fails without git, outside a repository, or where an input is missing.
InputDigest commit_digest(const std::string& repository, const std::string& commit = "HEAD");

// Inputs with uncommitted changes in the work tree, untracked files included; fails without git or
// outside a repository.
std::vector<std::string> changed_inputs(const std::string& repository);

// The lines that the Liberty writer puts into its header comment, each after indent, and their
// reader, which fails on a text without them or with ids that do not give their digest.
std::string digest_lines(const InputDigest& digest, const std::string& indent);
InputDigest read_digest(const std::string& text, const std::string& path);

// Every library must carry the digest of the commit under test, whose inputs must have no
// uncommitted changes. libraries are each a path and its text; one message for each failure.
std::vector<std::string> check_provenance(const std::vector<std::pair<std::string, std::string>>& libraries,
                                          const std::string& repository);

}  // namespace headtail
