# pulsdm_seq constraints (ns, pF: the sky130hd Liberty units). One clock, CLK at 256 kHz; RST_N and EN are
# asynchronous; the four outputs drive the analog core (bias, clock gate, integrator reset) and the READY pin.
current_design pulsdm_seq

set clk_period 3906.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation on every cell and net delay, clock and data, early and late (the flow's derate is
# here, so every step that reads this SDC repairs against it, and the final timing reads it again).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come from kit cells in the macro (buf_2 strength); outputs each drive a kit cell gate and wire,
# taken as 20 fF (architecture: DOUT and READY drive 20 fF and a kit inverter).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# Outputs: each changes only on a CLK rise (a flop's Q or its inverse). The clock generator's CLK gate
# latches clk_en while CLK is low and holds it from each rise, so a change launched by one rise must arrive
# before the next; the block keeps half of that period (T/2, for all four outputs) and leaves the other half
# to the wiring and the gate. The latch closes as CLK rises, so no output may change before that edge: min 0.
set_output_delay -max [expr {$clk_period / 2.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# RST_N and EN are asynchronous and clear every register through one AND gate (power-down with or without
# a clock, DR-7); their release is synchronised by the design (sync1 takes D = 1, and every other register's
# D equals its reset value while sync2 is low), so the recovery window needs no clock relation. The path
# keeps a bound instead of a cut: power-down reaches every register's clear pin within 20 ns. The input delay
# only gives the two ports a start point (check_setup then finds every input constrained); each path from
# them is under the two exceptions below, so no clock relation is assumed.
set_input_delay 0.0 -clock clk [get_ports {rst_n en}]
set_max_delay 20.0 -from [get_ports {rst_n en}] -to [all_registers] -ignore_clock_latency
# Removal (the hold-like check of a clear release) is covered by the synchroniser, as above.
set_false_path -hold -from [get_ports {rst_n en}]
# No path runs on from the clear pins through Q to the outputs: OpenSTA leaves a flop's clear-to-Q arc
# untimed by default (sta_preset_clear_arcs_enabled). With it on, EN to int_rst read 2.3 ns at the slow
# corner on the routed block, power-down reaching the analog core.
