#!/usr/bin/env bash
# Configures and builds headtail and its unit tests in build/, through ccache with the project's
# root as base folder, so that the fault copies of signoff, which build in their own build/, hit
# these objects for every file that a patch leaves alone.
set -euo pipefail
cd "$(dirname "$0")/.."
export CCACHE_BASEDIR="$PWD"
cmake -S . -B build -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache -Wno-dev >/dev/null
cmake --build build -j "$(nproc)" "$@"
