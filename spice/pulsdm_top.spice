* pulsdm_top: the analog core of the pulsdm modulator (hand SPICE).
*
* Blocks: bias, integrator 1 (OTA1, Cs1 = 1 pF, Ci1 = 5 pF), integrator 2 (OTA2, Cs2 = 0.5 pF, Ci2 = 1 pF,
* Cd2 = 0.2 pF), StrongARM comparator, clock generator; kit standard cells buffer the sequencer's controls
* into the analog (PD, PDB, RST, RSTB) and drive DOUT. The leaves come from their xschem schematics
* (build/xschem/<cell>.spice); the decks supply them and the kit's models and cells.
*
* Every plain capacitor here (names CW...) is an ESTIMATE of a wire load between blocks, since nothing
* above integ1 is drawn yet: metal-2/3 tracks at about 0.1 fF/um over substrate and neighbours, with the
* track lengths of a 0.15 mm^2 macro floorplan (integrators side by side, clock generator below them):
* phase lines run under both integrators (about 400 um: 40 fF), integrator 1 to integrator 2 about 150 um
* (15 fF a side), integrator 2 to comparator about 50 um (5 fF), bias lines about 200 um (20 fF),
* comparator to clock generator and DOUT buffer about 100 um (10 fF), control lines about 300 um (30 fF).
*
* Ports: VDD VSS; INP INN (input, CM 0.9 V, +-1.2 V diff full scale); VREFP VREFN (1.5 V, 0.3 V);
* CLK (256 kHz); BIAS_EN CLK_EN INT_RST (from the wake-up sequencer, VDD levels); DOUT (bitstream y, high
* for y = +1, valid from 150 ns after CLK rises to the next rise).
.subckt pulsdm_top VDD VSS INP INN VREFP VREFN CLK BIAS_EN CLK_EN INT_RST DOUT

* Control buffers (kit cells, transistor level): PD = not BIAS_EN, RST = INT_RST with both senses.
* inv_1: drives a PD or RST line (gates of both OTAs' power-down and reset switches and 30 fF of wire, under
* 100 fF) with edges of an estimated half nanosecond (not measured); these lines move only at wake-up, reset release and power-down,
* where no edge is timed, so the smallest inverter serves (inv_2 cost four more transistors a line in every
* timepoint of a whole-core run; design notes, "Cost of a clock cycle, third look").
XPD   BIAS_EN VSS VSS VDD VDD PD   sky130_fd_sc_hd__inv_1
XPDB  PD      VSS VSS VDD VDD PDB  sky130_fd_sc_hd__inv_1
XRSTB INT_RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1
XRST  RSTB    VSS VSS VDD VDD RST  sky130_fd_sc_hd__inv_1

* Bias: 1 uA into each integrator's IB, VOCM about VDD/2, VCMI for the OTAs' input pairs.
XBIAS VDD VSS PD IB1 IB2 VOCM VCMI pulsdm_bias

* Integrator 1: samples the input, DAC from VREFP/VREFN; v1 = OUTP1 - OUTN1.
XINT1 VDD VSS INP INN VREFP VREFN VCMI VOCM IB1 PD PDB RST RSTB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DACP DACPB DACN DACNB OUTP1 OUTN1 pulsdm_integ1

* Integrator 2: samples v1; v2 = OUTP2 - OUTN2.
XINT2 VDD VSS OUTP1 OUTN1 VREFP VREFN VCMI VOCM IB2 PD PDB RST RSTB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DACP DACPB DACN DACNB OUTP2 OUTN2 pulsdm_integ2

* Comparator: strobed by CLKC at the start of phase 1; Q = 1 (y = +1) when v2 > 0.
XCOMP VDD VSS OUTP2 OUTN2 CLKC Q QB pulsdm_comp

* Clock generator: CLK gate (enable latched while CLK is low, PD overrides), non-overlapping phases,
* strobe and DAC selects.
XCLK VDD VSS CLK CLK_EN PD Q QB P1 P1B P1D P1DB P2 P2B P2D P2DB DACP DACPB DACN DACNB CLKC pulsdm_clkgen

* DOUT driver: buf_2 drives the pin's 20 fF and a kit inverter outside the macro.
XDOUT Q VSS VSS VDD VDD DOUT sky130_fd_sc_hd__buf_2

* Wire-load estimates (see the header for their basis).
CW_p1    P1    VSS 40f
CW_p1b   P1B   VSS 40f
CW_p1d   P1D   VSS 40f
CW_p1db  P1DB  VSS 40f
CW_p2    P2    VSS 40f
CW_p2b   P2B   VSS 40f
CW_p2d   P2D   VSS 40f
CW_p2db  P2DB  VSS 40f
CW_dacp  DACP  VSS 40f
CW_dacpb DACPB VSS 40f
CW_dacn  DACN  VSS 40f
CW_dacnb DACNB VSS 40f
CW_o1p   OUTP1 VSS 15f
CW_o1n   OUTN1 VSS 15f
CW_o2p   OUTP2 VSS 5f
CW_o2n   OUTN2 VSS 5f
CW_clkc  CLKC  VSS 10f
CW_q     Q     VSS 10f
CW_qb    QB    VSS 10f
CW_ib1   IB1   VSS 20f
CW_ib2   IB2   VSS 20f
CW_vocm  VOCM  VSS 20f
CW_vcmi  VCMI  VSS 20f
CW_pd    PD    VSS 30f
CW_pdb   PDB   VSS 30f
CW_rst   RST   VSS 30f
CW_rstb  RSTB  VSS 30f
.ends pulsdm_top
