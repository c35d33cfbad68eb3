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

# CI plan
./build/headtail run plans/ci.toml

# Yosys maps the shift register to every written Liberty
shopt -s nullglob
libraries=(build/lib/*/headtail_*.lib)
shopt -u nullglob
[ "${#libraries[@]}" -gt 0 ] || { echo "test.sh: no Liberty under build/lib to map to" >&2; exit 1; }
for library in "${libraries[@]}"; do
  ./build/headtail map-check "$library" tests/cases/yosys/shift_register.v --top shift_register
done

# own checks and the pending list; the path rows outside the CI plan name the run of the committed files
./build/headtail check-pending signoff/pending
./build/headtail same-run plans/ci.toml

# sign-off
signoff run signoff/headtail.toml | tee build/signoff.txt
last=$(tail -n 1 build/signoff.txt)
case "$last" in
  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
  *) echo "test.sh: sign-off ended with: $last" >&2; exit 1 ;;
esac
echo "test.sh: finished in $(( $(date +%s) - started )) s"
