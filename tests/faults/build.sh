#!/usr/bin/env bash
# Builds one target of a fault's patched copy through ccache, in the copy's build/ as
# scripts/build.sh builds the project. The copied CMake cache names the original tree, so it goes
# first. With the copy's root as base folder every file that the patch leaves alone hits the
# objects of the project's own build.
set -euo pipefail
target=${1:?usage: tests/faults/build.sh TARGET}
rm -rf build/CMakeCache.txt build/CMakeFiles
bash scripts/build.sh --target "$target" >/dev/null
