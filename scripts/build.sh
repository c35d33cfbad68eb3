#!/usr/bin/env bash
# Configures and builds headtail and its unit tests in build/.
set -euo pipefail
cd "$(dirname "$0")/.."
cmake -S . -B build -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
cmake --build build -j "$(nproc)"
