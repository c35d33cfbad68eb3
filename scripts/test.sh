#!/usr/bin/env bash
# Installs what is missing, builds, and passes the tests: unit tests, the CI plan, the Yosys mapping,
# the own checks, the pending list and the sign-off.
set -euo pipefail
cd "$(dirname "$0")/.."
started=$(date +%s)

bash scripts/install.sh
bash scripts/build.sh

# unit tests
(cd build && ctest --output-on-failure -j 2)

# CI plan: the sample afresh, the wire stages and paths with the committed whole library
./build/headtail run plans/ci.toml

# Yosys maps the shift register to the committed whole library, and a scan chain of the sample's flop
# to the sample just written and to the whole library; dfflibmap infers no flop with a scan mux, so
# the shift register cannot map to the sample (see signoff/pending)
shopt -s nullglob
samples=(build/lib/sample/*/headtail_*.lib)
wholes=(liberty/headtail_*.lib)
shopt -u nullglob
[ "${#samples[@]}" -ge 1 ] && [ "${#wholes[@]}" -ge 1 ] || { echo "test.sh: no written sample or no committed library to map to" >&2; exit 1; }
for library in "${wholes[@]}"; do
  ./build/headtail map-check "$library" tests/cases/yosys/shift_register.v --top shift_register
done
for library in "${samples[@]}" "${wholes[@]}"; do
  ./build/headtail map-check "$library" tests/cases/yosys/scan_chain.v --top scan_chain
done

# own checks and the pending list; the path rows outside the CI plan name the run of the committed files
./build/headtail check-pending signoff/pending
./build/headtail same-run plans/ci.toml

# sign-off of the sample just built and of the committed whole library
for configuration in headtail library; do
  signoff run "signoff/$configuration.toml" | tee "build/signoff-$configuration.txt"
  last=$(tail -n 1 "build/signoff-$configuration.txt")
  case "$last" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "test.sh: sign-off of signoff/$configuration.toml ended with: $last" >&2; exit 1 ;;
  esac
done
echo "test.sh: finished in $(( $(date +%s) - started )) s"
