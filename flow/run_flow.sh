#!/usr/bin/env bash
# flow: the wake-up sequencer (rtl/pulsdm_seq.sv) through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME,
# sky130hd, flow/config.mk and flow/constraint.sdc), synthesis to detailed routing and the final extraction
# (OpenRCX, 6_final.spef). The GDS is not streamed: nothing here reads it. Then one OpenSTA session on
# 6_final.odb with that SPEF, the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty as two corners and the
# SDC with its 5 % derate, clocks propagated. Prints
#   setup_slack_ns = worst setup-type slack over both corners (setup, and the 20 ns bound on RST_N and EN)
#   hold_slack_ns  = worst hold slack over both corners
#   route_violations = DRC violations left by the detailed router (its final report, 5_route_drc.rpt)
# and exits non-zero if the flow fails or a figure cannot be read. All output goes under $SIGNOFF_DIR (a
# command bench run by signoff) or build/flow (by hand); ORFS itself is used as installed.
set -euo pipefail
cd "$(dirname "$0")/.."
root="$(pwd)"
out="$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)"
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

work="$out/orfs"
rm -rf "$work"
mkdir -p "$work"
logs="$work/logs/sky130hd/pulsdm_seq/base"
results="$work/results/sky130hd/pulsdm_seq/base"
reports="$work/reports/sky130hd/pulsdm_seq/base"

# The flow through its final report (routing, fill, extraction); two threads, to share the machine.
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
     "$logs/6_report.log" > "$out/orfs_make.log" 2>&1; then
  tail -n 40 "$out/orfs_make.log"
  echo "flow: ORFS failed (log $out/orfs_make.log)" >&2
  exit 1
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s (log $out/orfs_make.log)"
for f in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$f" ] || { echo "flow: $f is missing" >&2; exit 1; }
done

# Final timing: both corners in one session (one clock, no generated clocks to mix), derate from the SDC.
cat > "$out/final_sta.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
check_setup -verbose
foreach corner {slow fast} {
  puts "pulsdm_sta \$corner setup [sta::worst_slack -corner \$corner -max]"
  puts "pulsdm_sta \$corner hold [sta::worst_slack -corner \$corner -min]"
  report_checks -corner \$corner -path_delay max -format full_clock -digits 3
  report_checks -corner \$corner -path_delay min -format full_clock -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
EOF
openroad -no_init -no_splash -exit "$out/final_sta.tcl" > "$out/final_sta.log" 2>&1 \
  || { tail -n 20 "$out/final_sta.log"; echo "flow: final STA failed (log $out/final_sta.log)" >&2; exit 1; }
# Errors, or a check_setup warning (an unclocked register, an unconstrained endpoint or port, a loop) that
# would leave the slacks below judging less than the whole design, fail the bench.
if grep -qE '^\[ERROR|^Warning: There (is|are) ' "$out/final_sta.log"; then
  grep -E '^\[ERROR|^Warning: There (is|are) ' "$out/final_sta.log"
  echo "flow: final STA reported errors or an unconstrained design (log $out/final_sta.log)" >&2
  exit 1
fi

# A slack is the worst over both corners; a missing or non-numeric value fails.
slack() {
  awk -v kind="$1" '$1 == "pulsdm_sta" && $3 == kind { n++; if (n == 1 || $4 + 0 < w) w = $4 + 0; if ($4 !~ /^-?[0-9.eE+-]+$/) bad = 1 }
                    END { if (n != 2 || bad) exit 1; printf "%.4f\n", w }' "$out/final_sta.log"
}
setup=$(slack setup) || { echo "flow: no setup slack for both corners (log $out/final_sta.log)" >&2; exit 1; }
hold=$(slack hold) || { echo "flow: no hold slack for both corners (log $out/final_sta.log)" >&2; exit 1; }
grep '^pulsdm_sta' "$out/final_sta.log" | sed 's/^pulsdm_sta /flow: /'

# Routing violations: the detailed router's final DRC report lists one 'violation type' entry each; its log's
# last count must agree.
drc="$reports/5_route_drc.rpt"
[ -f "$drc" ] || { echo "flow: $drc is missing" >&2; exit 1; }
violations=$(grep -c '^ *violation type' "$drc" || true)
last=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
if [ -z "$last" ] || [ "$last" != "$violations" ]; then
  echo "flow: the router's last count ($last) and its report ($violations) disagree" >&2
  exit 1
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
