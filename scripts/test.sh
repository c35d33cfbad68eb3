#!/usr/bin/env bash
# Installs what is missing, builds, and passes the tests: unit tests, the CI plan, the Yosys mapping,
# the own checks, the pending list and the sign-off. Prints the CPU and wall time of each budget line.
set -euo pipefail
cd "$(dirname "$0")/.."
started=$(date +%s)
mkdir -p build
budget=build/budget.txt
: > "$budget"

# CPU of the finished child processes of this shell, from the second line of times
mark() {
  times > build/times.txt
  mark_cpu=$(awk 'NR == 2 { s = 0; for (i = 1; i <= 2; i++) { split($i, t, "m"); s += t[1] * 60 + t[2] } printf "%.1f", s }' build/times.txt)
  mark_wall=$(date +%s.%N)
}

# budget line: name, budget in CPU minutes (- for none), CPU seconds, wall seconds
record() {
  printf '%s|%s|%s|%s\n' "$1" "$2" "$3" "$4" >> "$budget"
}

record_since_mark() {
  local cpu=$mark_cpu wall=$mark_wall
  mark
  record "$1" "$2" "$(awk -v a="$cpu" -v b="$mark_cpu" 'BEGIN { printf "%.1f", b - a }')" \
         "$(awk -v a="$wall" -v b="$mark_wall" 'BEGIN { printf "%.1f", b - a }')"
}

print_budget() {
  echo "test.sh: CPU budget of the run (CPU and wall seconds; budget in CPU minutes)"
  awk -F'|' '
    { cpu += $3; if ($2 != "-") budget += $2
      verdict = $2 == "-" ? "" : ($3 <= 60 * $2 ? "holds" : "misses")
      printf "  %-62s %6s %9.1f s %8.1f s  %s\n", $1, ($2 == "-" ? "-" : $2 " min"), $3, $4, verdict }
    END { printf "  %-62s %6s %9.1f s\n", "total", budget " min", cpu }' "$budget"
}
trap print_budget EXIT

mark
bash scripts/install.sh
record_since_mark "Debian packages" -

bash scripts/build.sh
(cd build && ctest --output-on-failure -j "$(nproc)")
record_since_mark "build and unit tests" 12

# CI plan: the sample afresh, the wire stages and paths with the committed whole library; the run
# writes the CPU of each of its parts
./build/headtail run plans/ci.toml
mark
cpu=build/report/ci/cpu.txt
[ -f "$cpu" ] || { echo "test.sh: the CI plan wrote no $cpu" >&2; exit 1; }
part() { awk -v part="$1" -v field="$2" '$1 == "cpu" && $2 == part { print $field; found = 1 } END { if (!found) print "missing" }' "$cpu"; }
for name in characterisation stages paths rest; do
  [ "$(part "$name" 3)" != missing ] || { echo "test.sh: $cpu has no line for $name" >&2; exit 1; }
done
echo "test.sh: $(head -n 1 "$cpu" | sed 's/^# //')"
record "characterisation of the sample at one corner" 30 "$(part characterisation 3)" "$(part characterisation 4)"
record "wire stages and CI paths with their setup searches" 10 \
       "$(awk -v a="$(part stages 3)" -v b="$(part paths 3)" 'BEGIN { printf "%.1f", a + b }')" \
       "$(awk -v a="$(part stages 4)" -v b="$(part paths 4)" 'BEGIN { printf "%.1f", (a > b ? a : b) }')"
record "CI plan: CPU outside its parts (kit, Liberty, reports), wall of the whole run" - "$(part rest 3)" "$(part rest 4)"

# Yosys maps the shift register to the sample just written and to the committed whole library, and
# the scan chain to the whole library, which holds the scan flop
shopt -s nullglob
samples=(build/lib/sample/*/headtail_*.lib)
wholes=(liberty/headtail_*.lib)
shopt -u nullglob
[ "${#samples[@]}" -ge 1 ] && [ "${#wholes[@]}" -ge 1 ] || { echo "test.sh: no written sample or no committed library to map to" >&2; exit 1; }
for library in "${samples[@]}" "${wholes[@]}"; do
  ./build/headtail map-check "$library" tests/cases/yosys/shift_register.v --top shift_register
done
for library in "${wholes[@]}"; do
  ./build/headtail map-check "$library" tests/cases/yosys/scan_chain.v --top scan_chain
done

# own checks and the pending list; the path rows outside the CI plan name the run of the committed
# files, whose libraries carry the input digest of this commit
./build/headtail check-pending signoff/pending
./build/headtail same-run plans/ci.toml
record_since_mark "Yosys mapping and own checks" 2

# sign-off of the sample just built and of the committed whole library
for configuration in headtail library; do
  signoff run "signoff/$configuration.toml" | tee "build/signoff-$configuration.txt"
  last=$(tail -n 1 "build/signoff-$configuration.txt")
  case "$last" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "test.sh: sign-off of signoff/$configuration.toml ended with: $last" >&2; exit 1 ;;
  esac
done
record_since_mark "signoff run on the sample with its faults, and on the whole library" 16
echo "test.sh: finished in $(( $(date +%s) - started )) s"
