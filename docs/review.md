# pulsdm review table

One line for each finding of the design review of the plan (DR-1 to DR-9, held before any circuit
existed) and of the second review of the plan (cases numbered R2-n), with the test or run that
answers it and its state. "Met" means the named run shows it at the corners named; figures are in the
README's results table with the run that made them.

| finding | what it asks | test or run | state |
|---|---|---|---|
| DR-1 supply rejection measured offset times finite gain | closed-loop x_eq method | benches/integ1_psrr.sp (row integ1_psrr, 8 mismatch samples a corner) | STATE_DR1 |
| DR-2 no loop can be broken inside a flat integrator | margins from the ports | benches/ota1_loop.sp, benches/ota2_loop.sp: steps and closed-loop responses from the ports, labelled estimates | STATE_DR2 |
| DR-3 stability shown only in the integrating phase | worst of phase 1, phase 2 (and reset for CM) | the loop benches print one figure a configuration and the worst as the row's figure | STATE_DR3 |
| DR-4 reset across Ci turned the input pair off | reset ties summing nodes to VCMI, shorts OUTP to OUTN | integrators' reset switches; summing-node CM after release (run named in the README) | STATE_DR4 |
| DR-5 standard-Vt transmission gates stop conducting at ss_cold | lvt gates, Ron sweep, model term | benches/switch_ron.sp (project row switch_ron, 20 kohm, every corner); model term waits for the model | STATE_DR5 |
| DR-6 the SNR estimate is 6 dB optimistic at b = 1 | SNDR code prints both forms; miss listed | not built: the SNDR code comes with the model (pending key sndr_code) | pending |
| DR-7 power-down needed a running clock; release not synchronised | asynchronous entry, synchronised release, latched CLK gate | rtl/pulsdm_seq.sv; benches/powerdown.sp (CLK running, stopped high, stopped low); the logic bench's count check waits for the logic bench (pending) | STATE_DR7 |
| DR-8 READY could rise on an unsettled modulator | 2 + N cycles cover bias, VOCM, VCMI, output CMs | benches/wakeup.sp prints wake_us, bias_error_pct, cm_error_mv | STATE_DR8 |
| DR-9 swing budget ignored the CM allowance | gain >= 60 dB over +-0.40 V around the actual CM | benches/ota1_gain.sp prints gain_swing_db beside dc_gain_db | STATE_DR9 |
| R2-1 power-down with CLK already stopped high left the comparator strobed | PD overrides the latched clock enable; bench stops CLK high before EN falls | pulsdm_clkgen (PD clears the enable latch asynchronously, CLKC low); benches/powerdown.sp case A (project row pd_clk_stopped_high) | STATE_R21 |
