#!/usr/bin/env bash
# logic_reset: the wake-up sequencer's reset test (rtl/tb/pulsdm_seq_reset_tb.sv) in Icarus at the design's
# N = 8: every output must be 0 or 1 from RST_N (and EN) low on, with the clock running, stopped or unknown,
# through the release and the count. Prints `unknown_outputs = U` and `checks = C`; the log stays in the work
# folder. Exits non-zero if the compile or the run fails (the test voids itself with $fatal when it did not
# reach READY) or no figure is printed. A command bench (no_corners): signoff runs it from the project's
# root with SIGNOFF_DIR set; by hand it works in build/logic.
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

vvp_file="$out/pulsdm_seq_reset_tb.vvp"
log="$out/pulsdm_seq_reset_tb.log"
iverilog -g2012 -Wall -P pulsdm_seq_reset_tb.N=8 -s pulsdm_seq_reset_tb -o "$vvp_file" \
  rtl/tb/pulsdm_seq_reset_tb.sv rtl/pulsdm_seq.sv
status=0
vvp -n "$vvp_file" > "$log" || status=$?
awk '/^FAIL/ && k++ < 20' "$log"
grep -E '^(copies_ready|FATAL)' "$log" || true
if [ "$status" -ne 0 ]; then
  echo "logic_reset: the run failed (exit $status; log $log)" >&2
  exit 1
fi
u=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
c=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$log")
if [ "$(printf '%s\n' "$u" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$c" | grep -c .)" -ne 1 ]; then
  echo "logic_reset: no single unknown_outputs/checks line (log $log)" >&2
  exit 1
fi
echo "unknown_outputs = $u"
echo "checks = $c"
