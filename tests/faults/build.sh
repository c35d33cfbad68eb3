#!/usr/bin/env bash
# Builds one target of a fault's patched copy in build/fault through ccache. Every copy builds in the
# same folder below its own root, and the root is ccache's base folder, so a copy hits the objects
# of an earlier copy for every file that its patch leaves alone.
set -euo pipefail
target=${1:?usage: tests/faults/build.sh TARGET}
export CCACHE_BASEDIR="$PWD"
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache -Wno-dev >/dev/null
cmake --build build/fault -j "$(nproc)" --target "$target" >/dev/null
