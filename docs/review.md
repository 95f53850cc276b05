# pulsdm review table

One line for each finding of the design review of the plan (DR-1 to DR-9, held before any circuit
existed), of the second review of the plan (cases numbered R2-n), of the review of the first whole
circuit (L-1 to L-8), of the review of the drawn-macro plan (B-1 to B-5), and of the review of the
extracted leaves (C-1 to C-9), with the test or run that answers it and its state. "Met" means the named run shows it at the corners named; figures are in the
README's results table with the run that made them.

| finding | what it asks | test or run | state |
|---|---|---|---|
| DR-1 supply rejection measured offset times finite gain | closed-loop x_eq method | benches/integ1_psrr.sp with benches/psrr_post.py (row integ1_psrr, 8 mismatch samples a corner, extracted integ1) | open as a run: with every drawn leaf extracted, the CI runs of commits 6fdba81 and d7716ae (folded couplings) each accepted 34 of 40 records, 61.3 to 95.8 and 62.6 to 86.8 dB against 55, and refused six for the solver's latch flips (signoff/pending pulsdm:spec:integ1_psrr; design notes, "Latch flips in the solver", third and fourth looks); all 40 read 71.2 to 96.8 dB in the CI run of 7c1b888 (integ1 alone extracted), 73.7 to 91.2 dB in that of 9fe37ee and 66.9 to 75.6 dB in that of 29e3f1b |
| DR-2 no loop can be broken inside a flat integrator | margins from the ports | benches/ota1_loop.sp, benches/ota2_loop.sp: steps and closed-loop responses from the ports, labelled estimates | met: every configuration at all five corners (ota1_loop, ota2_loop, CI run of commit 4d682e9, integ1 extracted, the rest schematic); figures are estimates, 76.3 deg a floor of the method |
| DR-3 stability shown only in the integrating phase | worst of phase 1, phase 2 (and reset for CM) | the loop benches print one figure a configuration and the worst as the row's figure | met: pm_p1/pm_p2 and cm_pm_p1/p2/rst printed, worst taken (same runs) |
| DR-4 reset across Ci turned the input pair off | reset ties summing nodes to VCMI, shorts OUTP to OUTN | integrators' reset switches; summing-node CM after release (run named in the README) | met: wakeup prints sum_cm_error_mv, integrator 1 summing-node CM against VCMI at the end of the first phase 1 after release: 0.47 to 1.56 mV at the five corners (wakeup, CI run of commit 4d682e9, integ1 extracted) |
| DR-5 standard-Vt transmission gates stop conducting at ss_cold | lvt gates, Ron sweep, model term | benches/switch_ron.sp (project row switch_ron, 20 kohm, every corner); the model bench's ron deck gives Ron against voltage for the input, DAC and plate switches, and the model applies exp(-t/(Ron C)) to each sampled plate | met: ron_max_kohm at most 12.4 kohm at ss_cold (switch_ron, CI run of commit 520e87a; integ1's gates extracted, integ2's schematic); in the model the largest settling error is 3e-47 or less at every corner (model bench, scratch runs 2026-12-24), no effect on sndr |
| DR-6 the SNR estimate is 6 dB optimistic at b = 1 | SNDR code prints both forms; miss listed | tests/test_sndr.py, first test: the ideal loop (model/ideal.py) at -10 dBFS, 2^20 samples, Hann, against the estimate as written and the reference's exact form; kept as a listed miss (xfail, signoff/pending sndr_estimate_test) | open, as planned: ideal loop 97.92 dB against 105.28 dB written (exact form 99.26) at OSR 256, and 83.13 against 90.23 (84.21) at OSR 128: misses of 7.36 and 7.10 dB against the 4 allowed (pytest in the CI run of commit 520e87a) |
| DR-7 power-down needed a running clock; release not synchronised | asynchronous entry, synchronised release, latched CLK gate | rtl/pulsdm_seq.sv; benches/powerdown.sp (CLK running, stopped high, stopped low); rtl/tb/pulsdm_seq_tb.sv (row logic_bench): RST_N or EN dropped and raised at every cycle of the synchroniser and the count, at 12 places a cycle, never shortening the count; planted early count caught | met: ipd 0.97 to 2.3 nA at 70 C over the five corners (powerdown, transistors, integ1 extracted, CI run of commit 7c1b888; 4.8 to 6.8 nA in that of 520e87a before the lean clock generator); logic_bench failures 0 of about 3.7 million checks at N = 8, 3 and 12 (CI run of commit 520e87a; 106,787 failures with the planted early count in that of 7c1b888) |
| DR-8 READY could rise on an unsettled modulator | 2 + N cycles cover bias, VOCM, VCMI, output CMs | benches/wakeup.sp prints wake_us, bias_error_pct, cm_error_mv | met: wake_us 36.65, bias_error_pct <= 0.0080 (the bias core's current, read as V(VR)), cm_error_mv <= 10.5 at the five corners (wakeup, CI run of commit 6fdba81, integ1, integ2, the bias and the comparator extracted) |
| DR-9 swing budget ignored the CM allowance | gain >= 60 dB over +-0.40 V around the actual CM | benches/ota1_gain.sp prints gain_swing_db beside dc_gain_db | met: gain_swing_db 64.2 (ss_hot) to 75.7 dB over the five corners (ota1_gain, CI run of commit 4d682e9, integ1 extracted; project row ota1_gain_swing) |
| R2-1 power-down with CLK already stopped high left the comparator strobed | PD overrides the latched clock enable; bench stops CLK high before EN falls | pulsdm_clkgen (PD clears the enable latch asynchronously, CLKC low); benches/powerdown.sp case A (project row pd_clk_stopped_high) | met: ipd_stop_high_na 0.41 to 1.04 nA at 70 C over the five corners (powerdown case A, CI run of commit 7c1b888, integ1 extracted, the lean clock generator; 0.43 to 1.18 nA in that of 4d682e9) |
| L-1 whole-core figures measured the simulator | reltol 1e-4 or tighter on every deck with a floating node, shown converged against 1e-5 | signoff/pulsdm.toml [spice] options = "reltol=1e-4" for every deck; scratch runs D (1e-4) and E (1e-5) of the dc_track deck and the integ1_psrr deck at both tolerances (design notes, "Converged tolerance") | met: kick on v1 across phase 1 at most 2.2 uV (bound 10 uV), x_eq mean 0.006 mV apart (bound 0.05 mV), spread 6 % apart (bound 10 %) (scratch runs D and E at tt, schematic) |
| L-2 integ1_psrr read near 0 dB under mismatch | converged tolerance; instants from the phases with 50 ns margin; x_eq arithmetic in a post script with tests | benches/integ1_psrr.sp (instants 100 to 110 ns before each P1 fall), benches/psrr_post.py, tests/test_psrr_post.py (20 cases) | met for the records that run through: no accepted record reads under 55 dB (61.3 and 62.6 dB lowest in the CI runs of commits 6fdba81 and d7716ae); the solver's flips of the comparator latch are refused by the post script, not hidden: six of 40 in each run, reproduced outside signoff and traced to one short step after a refused long one in phase 2 (design notes, "Latch flips in the solver", fourth look); the row is pending for them |
| L-3 leaf schematics written by a program | .sch files are the sources, drawn by hand, each redraw proven equal by netgen | xschem/gen removed; all five leaves drawn by hand (pulsdm_comp, pulsdm_bias, pulsdm_integ1, then pulsdm_integ2 and pulsdm_clkgen), each netlist proven equal to the previous one by netgen ("Circuits match uniquely") and by sorted netlist lines; each picture rendered and looked at (design notes, "Schematics drawn by hand") | met |
| L-4 CI would not fit at the right tolerance | whole CI within 90 minutes, a cycle at most 1.4 s with eight runs on eight cores | delayed phases rise with their phase in pulsdm_clkgen, klu, chgtol 1e-13, psrr record 8 cycles after READY, decks stop 3 to 4 us after their last measure (design notes, "Cost of a clock cycle", "Device bypass") | missed: 113.6 minutes for the CI run of 520e87a, 113.1 for that of 9fe37ee (which CI's own machine cut at 120 minutes), 82.9 for that of 7c1b888 with the lean clock generator (this session's machine), 112.9 for 6fdba81 and 90.0 for d7716ae (folded couplings) on this session's machine; now judged by B-5's 75-minute budget; open |
| L-5 model fault could not move sndr once integ1 is extracted | one patch to schematic and layout script alike | tests/faults/ota1_min_input_pair.patch, built with `make netlist layout` ([[fault]] ota1_min_input_pair, fails spec:sndr); the patched layout matches its patched schematic in lvs | met: caught in the CI run of commit 520e87a; scratch copy: sndr 73.99 dB at tt and 73.84 dB at ss_cold against 78 (OTA1 flicker in band 86 to 88 uV against 11) |
| L-6 convergence proof looser than the rejection limit | \|X_eq(1 kHz)\| at 1e-4 within 3.5 uV of 1e-5 | the integ1_psrr deck at tt at 1e-4 and at 1e-5 (design notes, "Converged tolerance") | met: 0.499 against 0.085 uV, 0.41 uV apart (tt, nominal, schematic) |
| L-7 extracted integ1 would hide probed inner nets | layout labels every probed net; a test checks it | layout/pulsdm_integ1.tcl labels every port and SP, SN, LP, LN, RP, RN on metal2 in the top cell; tests/test_layout_labels.py fails on any missing name or a missing layout; the extracted netlist carries those nets (design notes, "Integrator 1 drawn"); for integ2, the bias and the comparator, tests/test_drawn_labels.py reads every bench (benches/model/ too) for each drawn leaf's probed nets and checks its port labels and their order, and fails on a device probe into a leaf that pulsdm.toml simulates extracted; since the four drawn leaves are extracted in pulsdm.toml, benches/wakeup.sp reads the bias core's current as V(VR), a net the bias script labels, in place of its former device probe (xbias.xmpo1) | met |
| L-8 SNDR estimate test is expected to miss | listed miss with both figures | tests/test_sndr.py (xfail, figures printed in pytest's summary), signoff/pending sndr_estimate_test | open, as planned: 97.92 against 105.28 dB (OSR 256), 83.13 against 90.23 dB (OSR 128); see DR-6 |
| B-1 the wire-load table would count the leaves twice, lose where each wire couples, and fail lvs | pulsdm_top without capacitors; the top's own extracted wiring as a generated netlist, each capacitor between its two nets; a test against a fresh extraction | none yet: it needs the drawn macro (next issue; signoff/pending macro) | open |
| B-2 planted faults stop being caught once their blocks are drawn | a fault in a drawn block patches its schematic and its script alike; patches rebased after each redraw | tests/faults/bias_startup_gate.patch edits xschem/pulsdm_bias.sch and layout/pulsdm_bias.tcl (build "make netlist layout", in pulsdm.toml and in signoff/bias.toml, where the bias is extracted); the two integ1 patches rebased on the redrawn integ1 script and the shared devices.tcl (patched GDS checked equal before and after the move), and again on the mirror-twin redraw (ota1_min_input_pair's patched copy builds and matches in lvs; a fault-only run of pulsdm.toml on 2026-12-24 caught all three: sndr 73.8 to 74.4 dB, bias_start with no start, logic_bench); since `make layout` also extracts each leaf through signoff's match (folded couplings), integ1's layout-only slip builds with `make gds` | met: every fault caught in the CI runs of commits 9fe37ee and 7c1b888, and again in that of d7716ae (sndr 73.8 to 74.4 dB, integ1's slip by lvs) (bias start-up gate by bias_start in pulsdm.toml and in bias.toml on the drawn bias, OTA1 minimum pair by sndr at 73.8 to 74.4 dB, early count by logic_bench, integ1's slip by lvs) |
| B-3 two new rows could not be met as worded | the comparator drawn in the same step; the model states the 3 sigma comparator offset beside the nominal and prints the worse SNDR; a sample row shows the comparator's sigma | layout/pulsdm_comp.tcl and signoff/comp.toml (row comp_decision); benches/model_bench.py runs the model at the nominal offset and at +-45 mV and prints sndr_db as the worst; benches/comp_offset.sp, row comp_offset (8 samples at tt and ss_cold, at most 45 mV) in pulsdm.toml; signoff/integ2.toml's row reads the drawn comparator | met in the CI runs of commits 9fe37ee and 7c1b888 (the same figures): comp_offset at most 8 mV (tt) and 6 mV (ss_cold) over 8 samples each, comp_decision 2.2 to 6.9 ns, ota2_gain 69.4 to 70.7 dB, sndr 87.88 to 88.71 dB as the worst of nominal and +-45 mV; since commit f255fee the comparator is extracted in pulsdm.toml's whole-core benches too |
| B-4 the drawn macro would have been the analog core only | pulsdm_macro with the sequencer's post-flow netlist; its lvs, LEF and row | none yet (next issue; signoff/pending macro) | open |
| B-5 the run-time arithmetic did not give the budget | a cycle at most half of the main of 520e87a, side by side in batches of eight; CI within 75 minutes | where the time goes, by block and by edge, five attempts and the drawn leaves' cost in the design notes ("Cost of a clock cycle, second look", "third look", "fourth look"); the lean clock generator adopted (114 to 90 transistors), and the leaves' couplings under 0.1 fF folded to VSS (0.93 a cycle, converged, the same flip count over the 40 psrr records), with clkgen_check at the five corners, `make crossings` (docs/corners.md) and its convergence against reltol 1e-5 (L-1 bounds met); CI's wall time | missed: best figure 0.77 of that main in CPU time (0.85 in wall time) in a batch of eight, about 0.85 with the four leaves extracted, about 0.79 with their small couplings folded; CI of commit 6fdba81, every drawn leaf extracted in every bench, took 112.9 minutes on a clean clone (82.9 for 7c1b888, integ1 alone extracted); signoff/pending cycle_cost, ci_budget |
| C-1 the supply-rejection row unmet as a run since the leaves were extracted | a maximum step in every whole-core deck, chosen by a count over the 40 records and shown converged | benches/integ1_psrr.sp with benches/psrr_post.py; the CI runs of fc96bf2 and d96306b on clean clones (extracted leaves, clock generator schematic) refused the same six records as that of d7716ae, their other 34 at 62.6 to 86.8 dB | open: no maximum step below 1 us is set yet (signoff/pending pulsdm:spec:integ1_psrr, latch_flip_count) |
| C-2 a flip elsewhere changes a figure without a word | every whole-core deck prints latch_flips and gives no figure on one | none yet | open, not built (signoff/pending latch_flip_count) |
| C-3 the budget cannot take the maximum step and the clock generator's extraction | a 100-minute ceiling on the machine that runs CI, named by its psrr run time; the 75-minute target listed | CI runs on clean clones: d7716ae 90.0 minutes (integ1_psrr runs 361 to 602 s); fc96bf2 264 minutes and d96306b 257.6 minutes (runs 1,042 to 1,798 s), both failed by signoff's 60-minute time-out on dc_track; 713f051 124.7 minutes, exit 0 (runs 439 to 1,048 s) | open: over the ceiling on the slower machines (signoff/pending ci_budget, cycle_cost) |
| C-4 the model cannot see OTA1's slewing | a settling term from the extracted integrators' phase 2 response | none yet | open, not built (signoff/pending model_slew) |
| C-5 the flip count would refuse valid figures | count only inside each figure's window; wakeup and powerdown print and withhold nothing | none yet | open, not built (signoff/pending latch_flip_count) |
| C-6 the agreement row would get round the refusal | agreement.py fails on a missing or non-zero count | none yet | open, not built (signoff/pending latch_flip_count) |
| C-7 no clean count over 40 records shows the rate CI needs | the step one notch below the largest clean value; one rerun at a quarter step on a flip; counts in the design notes | none yet | open, not built (signoff/pending latch_flip_count) |
| C-8 the 100-minute ceiling does not close by itself | a budget line a step from measured factors against the named reference record | the design notes ("CI's time-out on a slower machine") give each CI run's psrr run times and total | open (signoff/pending ci_budget, cycle_cost) |
| C-9 the planted flip would test one copy of the counter | one shared counting script with pytest cases in tests/cases/; no fault for it | none yet | open, not built (signoff/pending latch_flip_count) |
