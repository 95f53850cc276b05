* pulsdm_macro: the macro as the patch logic sees it, for the whole-modulator benches: the analog core
* (pulsdm_top) and the wake-up sequencer (rtl/pulsdm_seq.sv, compiled by `make rtl`) run through ngspice's
* d_cosim on Icarus. CLK, RST_N and EN enter the logic through one adc_bridge with a single threshold (no
* unknown band, which would give the flops a false edge); each sequencer output leaves through a
* dac_bridge with 2 ns edges into a kit buffer at transistor level (the flop's output driver), so no bridge
* drives an analog net. Pins: VDD VSS INP INN VREFP VREFN CLK RST_N EN DOUT READY.
.subckt pulsdm_macro VDD VSS INP INN VREFP VREFN CLK RST_N EN DOUT READY
aseq_in [CLK RST_N EN] [d_clk d_rstn d_en] seq_adc
.model seq_adc adc_bridge(in_low=0.8 in_high=0.8 rise_delay=1n fall_delay=1n)
aseq [d_clk d_rstn d_en] [d_ben d_cen d_rst d_rdy] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pulsdm_seq.vvp"] delay=10n
aseq_out [d_ben d_cen d_rst d_rdy] [ben_b cen_b rst_b rdy_b] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)
* The sequencer's output drivers (kit buf_1, the size a synthesised flop output would get).
XBEN ben_b VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__buf_1
XCEN cen_b VSS VSS VDD VDD CLK_EN  sky130_fd_sc_hd__buf_1
XRSQ rst_b VSS VSS VDD VDD INT_RST sky130_fd_sc_hd__buf_1
XRDY rdy_b VSS VSS VDD VDD READY   sky130_fd_sc_hd__buf_2
XCORE VDD VSS INP INN VREFP VREFN CLK BIAS_EN CLK_EN INT_RST DOUT pulsdm_top
.ends pulsdm_macro
.include $ROOT/spice/pulsdm_top.spice
