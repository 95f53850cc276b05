v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulsdm_comp: StrongARM latch (NMOS input, precharge while CLKC low) + two inverters a side, NAND SR latch. No static current in either state. Q=1 when INP>INN at the CLKC rising edge.} -600 -400 0 0 0.3 0.3 {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -500 -180 0 0 {name=p4 lab=INN}
C {ipin.sym} -500 -140 0 0 {name=p5 lab=CLKC}
C {opin.sym} -500 -100 0 0 {name=p6 lab=Q}
C {opin.sym} -500 -60 0 0 {name=p7 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CLKC}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=TL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {M0: W=2 L=0.15 nf=1. tail switch: on only while CLKC high; 2 um gives the pair a fast start at ss, no current in precharge} 90 -20 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M1 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=DP}
C {lab_pin.sym} 20 290 0 1 {name=l7 lab=TL}
C {lab_pin.sym} 20 260 0 1 {name=l8 lab=VSS}
T {M1: W=4 L=0.5 nf=2. input pair: W*L = 2 um2 a side for offset sigma well under 15 mV; L=0.5 cuts Vt mismatch, gm enough for <50 ns at ss_hot} 90 240 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M2 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 20 490 0 1 {name=l10 lab=DN}
C {lab_pin.sym} 20 550 0 1 {name=l11 lab=TL}
C {lab_pin.sym} 20 520 0 1 {name=l12 lab=VSS}
T {M2: W=4 L=0.5 nf=2. input pair, same as M1, a separate instance for its own mismatch draw} 90 500 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M3 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l13 lab=ON}
C {lab_pin.sym} 20 750 0 1 {name=l14 lab=OP}
C {lab_pin.sym} 20 810 0 1 {name=l15 lab=DP}
C {lab_pin.sym} 20 780 0 1 {name=l16 lab=VSS}
T {M3: W=1 L=0.3 nf=1. NMOS cross-coupled half of the latch; L=0.3 for matching, 1 um for regeneration gm} 90 760 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M4 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l17 lab=OP}
C {lab_pin.sym} 20 1010 0 1 {name=l18 lab=ON}
C {lab_pin.sym} 20 1070 0 1 {name=l19 lab=DN}
C {lab_pin.sym} 20 1040 0 1 {name=l20 lab=VSS}
T {M4: W=1 L=0.3 nf=1. as M3} 90 1020 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M5 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l21 lab=ON}
C {lab_pin.sym} 20 1270 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 20 1330 0 1 {name=l23 lab=OP}
C {lab_pin.sym} 20 1300 0 1 {name=l24 lab=VDD}
T {M5: W=1 L=0.3 nf=1. PMOS cross-coupled half; pulls the losing output back to VDD, no static path after the decision} 90 1280 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1560 0 0 {name=l25 lab=OP}
C {lab_pin.sym} 20 1530 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 1590 0 1 {name=l27 lab=ON}
C {lab_pin.sym} 20 1560 0 1 {name=l28 lab=VDD}
T {M6: W=1 L=0.3 nf=1. as M5} 90 1540 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=M7 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1820 0 0 {name=l29 lab=CLKC}
C {lab_pin.sym} 20 1790 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 20 1850 0 1 {name=l31 lab=OP}
C {lab_pin.sym} 20 1820 0 1 {name=l32 lab=VDD}
T {M7: W=0.5 L=0.25 nf=1. output precharge to VDD while CLKC low; pfets at L=0.25: L=0.15 pfets leak ~32 nA/um at ff 70 C (power-down budget); 0.5 um precharges 10 fF in well under 1 us, small load on CLKC} 90 1800 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=M8 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2080 0 0 {name=l33 lab=CLKC}
C {lab_pin.sym} 20 2050 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 2110 0 1 {name=l35 lab=ON}
C {lab_pin.sym} 20 2080 0 1 {name=l36 lab=VDD}
T {M8: W=0.5 L=0.25 nf=1. as M7} 90 2060 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=M9 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2340 0 0 {name=l37 lab=CLKC}
C {lab_pin.sym} 20 2310 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 20 2370 0 1 {name=l39 lab=DP}
C {lab_pin.sym} 20 2340 0 1 {name=l40 lab=VDD}
T {M9: W=0.5 L=0.25 nf=1. precharges the pair drain to VDD: clears the last decision (no hysteresis, no memory)} 90 2320 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=M10 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2600 0 0 {name=l41 lab=CLKC}
C {lab_pin.sym} 20 2570 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 20 2630 0 1 {name=l43 lab=DN}
C {lab_pin.sym} 20 2600 0 1 {name=l44 lab=VDD}
T {M10: W=0.5 L=0.25 nf=1. as M9} 90 2580 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=M11 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2860 0 0 {name=l45 lab=SB}
C {lab_pin.sym} 20 2830 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 20 2890 0 1 {name=l47 lab=Q}
C {lab_pin.sym} 20 2860 0 1 {name=l48 lab=VDD}
T {M11: W=1 L=0.25 nf=1. SR NAND (Q side), set input SB (= OP buffered, active low); 1 um pull-up drives Q load (~20 fF + clkgen gates) in < 1 ns} 90 2840 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M12 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l49 lab=QB}
C {lab_pin.sym} 620 -30 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l51 lab=Q}
C {lab_pin.sym} 620 0 0 1 {name=l52 lab=VDD}
T {M12: W=1 L=0.25 nf=1. SR NAND (Q side), feedback input} 690 -20 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 260 0 0 {name=l53 lab=QB}
C {lab_pin.sym} 620 230 0 1 {name=l54 lab=Q}
C {lab_pin.sym} 620 290 0 1 {name=l55 lab=NQ1}
C {lab_pin.sym} 620 260 0 1 {name=l56 lab=VSS}
T {M13: W=1 L=0.15 nf=1. SR NAND (Q side) series pull-down, feedback input on top; 1 um as two in series} 690 240 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 520 0 0 {name=l57 lab=SB}
C {lab_pin.sym} 620 490 0 1 {name=l58 lab=NQ1}
C {lab_pin.sym} 620 550 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 620 520 0 1 {name=l60 lab=VSS}
T {M14: W=1 L=0.15 nf=1. SR NAND (Q side) pull-down, SB input at the bottom (conducts whenever SB is high, whatever Q is)} 690 500 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=M15 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 780 0 0 {name=l61 lab=RB}
C {lab_pin.sym} 620 750 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 620 810 0 1 {name=l63 lab=QB}
C {lab_pin.sym} 620 780 0 1 {name=l64 lab=VDD}
T {M15: W=1 L=0.25 nf=1. SR NAND (QB side), reset input RB (= ON buffered); mirror of M11} 690 760 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=M16 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1040 0 0 {name=l65 lab=Q}
C {lab_pin.sym} 620 1010 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 620 1070 0 1 {name=l67 lab=QB}
C {lab_pin.sym} 620 1040 0 1 {name=l68 lab=VDD}
T {M16: W=1 L=0.25 nf=1. SR NAND (QB side), feedback input} 690 1020 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l69 lab=Q}
C {lab_pin.sym} 620 1270 0 1 {name=l70 lab=QB}
C {lab_pin.sym} 620 1330 0 1 {name=l71 lab=NQ2}
C {lab_pin.sym} 620 1300 0 1 {name=l72 lab=VSS}
T {M17: W=1 L=0.15 nf=1. mirror of M13} 690 1280 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1560 0 0 {name=l73 lab=RB}
C {lab_pin.sym} 620 1530 0 1 {name=l74 lab=NQ2}
C {lab_pin.sym} 620 1590 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 620 1560 0 1 {name=l76 lab=VSS}
T {M18: W=1 L=0.15 nf=1. mirror of M14} 690 1540 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1820 0 0 {name=M19 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1820 0 0 {name=l77 lab=OP}
C {lab_pin.sym} 620 1790 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 620 1850 0 1 {name=l79 lab=OPI}
C {lab_pin.sym} 620 1820 0 1 {name=l80 lab=VDD}
T {M19: W=0.84 L=0.25 nf=1. buffer: OP and ON see only these equal inverters, whose input load does not depend on the held Q (a NAND input directly on OP gave 1.8 mV hysteresis)} 690 1800 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2080 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2080 0 0 {name=l81 lab=OP}
C {lab_pin.sym} 620 2050 0 1 {name=l82 lab=OPI}
C {lab_pin.sym} 620 2110 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 620 2080 0 1 {name=l84 lab=VSS}
T {M20: W=0.42 L=0.15 nf=1. buffer nfet, minimum width: small load on OP} 690 2060 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2340 0 0 {name=M21 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2340 0 0 {name=l85 lab=OPI}
C {lab_pin.sym} 620 2310 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 620 2370 0 1 {name=l87 lab=SB}
C {lab_pin.sym} 620 2340 0 1 {name=l88 lab=VDD}
T {M21: W=0.84 L=0.25 nf=1. second buffer inverter: SB = OP, drives the SR NAND input} 690 2320 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2600 0 0 {name=l89 lab=OPI}
C {lab_pin.sym} 620 2570 0 1 {name=l90 lab=SB}
C {lab_pin.sym} 620 2630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 620 2600 0 1 {name=l92 lab=VSS}
T {M22: W=0.42 L=0.15 nf=1. second buffer nfet} 690 2580 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2860 0 0 {name=M23 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2860 0 0 {name=l93 lab=ON}
C {lab_pin.sym} 620 2830 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 620 2890 0 1 {name=l95 lab=ONI}
C {lab_pin.sym} 620 2860 0 1 {name=l96 lab=VDD}
T {M23: W=0.84 L=0.25 nf=1. mirror of M19} 690 2840 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l97 lab=ON}
C {lab_pin.sym} 1220 -30 0 1 {name=l98 lab=ONI}
C {lab_pin.sym} 1220 30 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l100 lab=VSS}
T {M24: W=0.42 L=0.15 nf=1. mirror of M20} 1290 -20 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M25 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 260 0 0 {name=l101 lab=ONI}
C {lab_pin.sym} 1220 230 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 1220 290 0 1 {name=l103 lab=RB}
C {lab_pin.sym} 1220 260 0 1 {name=l104 lab=VDD}
T {M25: W=0.84 L=0.25 nf=1. mirror of M21: RB = ON} 1290 240 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 520 0 0 {name=l105 lab=ONI}
C {lab_pin.sym} 1220 490 0 1 {name=l106 lab=RB}
C {lab_pin.sym} 1220 550 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l108 lab=VSS}
T {M26: W=0.42 L=0.15 nf=1. mirror of M22} 1290 500 0 0 0.17 0.17 {}
