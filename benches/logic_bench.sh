#!/usr/bin/env bash
# logic_bench: the wake-up sequencer's self-checking bench (rtl/tb/pulsdm_seq_tb.sv) in Icarus, at the design's
# N = 8 and at N = 3 and N = 12 (the count's width changes with N; 12 is DR-8's largest). Each run's log, with
# every failed check, stays in the work folder; the first 20 failures of each run are echoed. Prints the
# totals `failures = F` and `checks = C`. Exits non-zero if a compile or a run fails or a run prints no figure.
# A command bench (no_corners): signoff runs it from the project's root with SIGNOFF_DIR set; by hand it
# works in build/logic.
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

total_failures=0
total_checks=0
for n in 8 3 12; do
  vvp_file="$out/pulsdm_seq_tb_n$n.vvp"
  log="$out/pulsdm_seq_tb_n$n.log"
  iverilog -g2012 -Wall -P "pulsdm_seq_tb.N=$n" -s pulsdm_seq_tb -o "$vvp_file" \
    rtl/tb/pulsdm_seq_tb.sv rtl/pulsdm_seq.sv
  vvp -n "$vvp_file" > "$log"
  f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  c=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$log")
  if [ "$(printf '%s\n' "$f" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$c" | grep -c .)" -ne 1 ]; then
    echo "logic_bench: the run at N $n printed no single failures/checks line (log $log)" >&2
    exit 1
  fi
  awk '/^FAIL/ && k++ < 20' "$log"
  { grep '^scenario ' "$log" || true; } | sed "s/^/[N $n] /"
  echo "[N $n] $f failed of $c checks (log $log)"
  total_failures=$((total_failures + f))
  total_checks=$((total_checks + c))
done
echo "failures = $total_failures"
echo "checks = $total_checks"
