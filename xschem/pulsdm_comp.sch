v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulsdm_comp: StrongARM latch (NMOS input, precharge while CLKC low) + two inverters a side, NAND SR latch.
No static current in either state. Q=1 when INP>INN at the CLKC rising edge.} -1000 -660 0 0 0.3 0.3 {}
T {StrongARM latch} -90 -520 0 0 0.4 0.4 {}
T {buffers (two inverters a side) and NAND SR latch} 1020 -520 0 0 0.4 0.4 {}
C {iopin.sym} -560 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -560 100 0 1 {name=p2 lab=VSS}
C {ipin.sym} -240 -80 0 0 {name=p3 lab=INP}
C {ipin.sym} 240 -80 0 1 {name=p4 lab=INN}
C {ipin.sym} -140 40 0 0 {name=p5 lab=CLKC}
C {opin.sym} 2340 -305 0 0 {name=p6 lab=Q}
C {opin.sym} 2340 55 0 0 {name=p7 lab=QB}
N -560 -420 560 -420 {lab=VDD}
N -560 100 560 100 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -460 -170 0 0 {name=M9 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -440 -170 -440 -200 {lab=VDD}
N -440 -200 -440 -420 {lab=VDD}
N -440 -140 -100 -140 {lab=DP}
C {lab_pin.sym} -480 -170 0 0 {name=l1 lab=CLKC}
C {lab_wire.sym} -250 -140 0 0 {name=l2 lab=DP}
T {M9: W=0.5 L=0.25. precharges the pair drain to VDD:
clears the last decision (no hysteresis, no memory)} -580 -200 0 1 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 -320 0 0 {name=M7 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -340 -320 -340 -350 {lab=VDD}
N -340 -350 -340 -420 {lab=VDD}
N -340 -290 -100 -290 {lab=OP}
C {lab_pin.sym} -380 -320 0 0 {name=l3 lab=CLKC}
C {lab_wire.sym} -195 -290 0 0 {name=l4 lab=OP}
T {M7: W=0.5 L=0.25. output precharge to VDD while CLKC low;
L=0.25: L=0.15 pfets leak ~32 nA/um at ff 70 C (power-down budget);
0.5 um precharges 10 fF in well under 1 us, small load on CLKC} -580 -380 0 1 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} -80 -320 0 1 {name=M5 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -100 -320 -100 -350 {lab=VDD}
N -100 -350 -100 -420 {lab=VDD}
N -100 -290 -100 -230 {lab=OP}
T {M5: W=1 L=0.3. PMOS cross-coupled half; pulls the losing
output back to VDD, no static path after the decision} -580 -300 0 1 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 -200 0 1 {name=M3 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -100 -200 -190 -200 {lab=VSS}
C {lab_pin.sym} -190 -200 0 0 {name=l5 lab=VSS}
N -100 -170 -100 -110 {lab=DP}
N -60 -320 -60 -200 {lab=ON}
N -60 -250 100 -250 {lab=ON}
N 60 -270 -100 -270 {lab=OP}
T {M3: W=1 L=0.3. NMOS cross-coupled half of the latch;
L=0.3 for matching, 1 um for regeneration gm} -580 -250 0 1 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 -80 0 0 {name=M1 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -100 -80 100 -80 {lab=VSS}
C {lab_wire.sym} 15 -80 0 0 {name=l6 lab=VSS}
N -240 -80 -140 -80 {lab=INP}
N -100 -50 -100 -20 {lab=TL}
N -100 -20 100 -20 {lab=TL}
N 100 -20 100 -50 {lab=TL}
N 0 -20 0 10 {lab=TL}
C {lab_wire.sym} -50 -20 0 0 {name=l7 lab=TL}
T {M1: W=4 L=0.5 nf=2. input pair: W*L = 2 um2 a side for offset
sigma well under 15 mV; L=0.5 cuts Vt mismatch,
gm enough for <50 ns at ss_hot} -580 -110 0 1 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 40 0 0 {name=M0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 40 0 70 {lab=VSS}
N 0 70 0 100 {lab=VSS}
N -140 40 -40 40 {lab=CLKC}
T {M0: W=2 L=0.15. tail switch: on only while CLKC high;
2 um gives the pair a fast start at ss, no current in precharge} 110 30 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -80 0 1 {name=M2 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 240 -80 140 -80 {lab=INN}
T {M2: W=4 L=0.5 nf=2. input pair, same as M1,
a separate instance for its own mismatch draw} 580 -110 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -200 0 0 {name=M4 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 100 -200 190 -200 {lab=VSS}
C {lab_pin.sym} 190 -200 0 1 {name=l9 lab=VSS}
N 100 -170 100 -110 {lab=DN}
N 60 -320 60 -200 {lab=OP}
T {M4: W=1 L=0.3. as M3} 580 -250 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -320 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 100 -320 100 -350 {lab=VDD}
N 100 -350 100 -420 {lab=VDD}
N 100 -290 100 -230 {lab=ON}
T {M6: W=1 L=0.3. as M5} 580 -300 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -320 0 1 {name=M8 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 340 -320 340 -350 {lab=VDD}
N 340 -350 340 -420 {lab=VDD}
N 340 -290 100 -290 {lab=ON}
C {lab_pin.sym} 380 -320 0 1 {name=l10 lab=CLKC}
C {lab_wire.sym} 207 -290 0 0 {name=l11 lab=ON}
T {M8: W=0.5 L=0.25. as M7} 580 -350 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -170 0 1 {name=M10 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 440 -170 440 -200 {lab=VDD}
N 440 -200 440 -420 {lab=VDD}
N 440 -140 100 -140 {lab=DN}
C {lab_pin.sym} 480 -170 0 1 {name=l12 lab=CLKC}
C {lab_wire.sym} 270 -140 0 0 {name=l13 lab=DN}
T {M10: W=0.5 L=0.25. as M9} 580 -200 0 0 0.17 0.17 {}
C {lab_pin.sym} 800 -420 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 800 -120 0 0 {name=l21 lab=VSS}
N 800 -420 2000 -420 {lab=VDD}
N 800 -120 2000 -120 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -350 0 0 {name=M19 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 -350 920 -380 {lab=VDD}
N 920 -380 920 -420 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -210 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 -210 920 -180 {lab=VSS}
N 920 -180 920 -120 {lab=VSS}
N 880 -350 880 -210 {lab=OP}
N 820 -280 880 -280 {lab=OP}
C {lab_pin.sym} 820 -280 0 0 {name=l22 lab=OP}
N 920 -320 920 -240 {lab=OPI}
N 920 -280 1280 -280 {lab=OPI}
C {lab_wire.sym} 1230 -280 0 0 {name=l23 lab=OPI}
T {M19: W=0.84 L=0.25. buffer: OP and ON see only
these equal inverters, whose input load does not
depend on the held Q (a NAND input directly
on OP gave 1.8 mV hysteresis)} 1010 -400 0 0 0.17 0.17 {}
T {M20: W=0.42 L=0.15. buffer nfet, minimum
width: small load on OP} 1010 -230 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -350 0 0 {name=M21 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 -350 1320 -380 {lab=VDD}
N 1320 -380 1320 -420 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -210 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 -210 1320 -180 {lab=VSS}
N 1320 -180 1320 -120 {lab=VSS}
N 1280 -350 1280 -210 {lab=OPI}
N 1320 -320 1320 -240 {lab=SB}
N 1320 -280 1680 -280 {lab=SB}
C {lab_wire.sym} 1630 -280 0 0 {name=l24 lab=SB}
T {M21: W=0.84 L=0.25. second buffer
inverter: SB = OP, drives the
SR NAND input} 1410 -400 0 0 0.17 0.17 {}
T {M22: W=0.42 L=0.15.
second buffer nfet} 1410 -230 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -350 0 0 {name=M11 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 -350 1720 -380 {lab=VDD}
N 1720 -380 1720 -420 {lab=VDD}
N 1680 -350 1680 -170 {lab=SB}
N 1680 -170 1840 -170 {lab=SB}
N 1720 -320 1880 -320 {lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -350 0 0 {name=M12 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1880 -350 1880 -380 {lab=VDD}
N 1880 -380 1880 -420 {lab=VDD}
N 1880 -320 1880 -290 {lab=Q}
N 1880 -305 2340 -305 {lab=Q}
N 1840 -350 1840 -260 {lab=QB}
C {lab_pin.sym} 1840 -260 0 0 {name=l25 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -260 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1880 -260 1970 -260 {lab=VSS}
C {lab_pin.sym} 1970 -260 0 1 {name=l26 lab=VSS}
N 1880 -230 1880 -200 {lab=NQ1}
C {lab_pin.sym} 1880 -215 0 0 {name=l27 lab=NQ1}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -170 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1880 -170 1880 -140 {lab=VSS}
N 1880 -140 1880 -120 {lab=VSS}
T {M11: W=1 L=0.25. SR NAND (Q side), set input SB
(= OP buffered, active low); 1 um pull-up drives
Q load (~20 fF + clkgen gates) in < 1 ns} 2020 -480 0 0 0.17 0.17 {}
T {M12: W=1 L=0.25. SR NAND (Q side), feedback input} 2020 -370 0 0 0.17 0.17 {}
T {M13: W=1 L=0.15. series pull-down, feedback input
on top; 1 um as two in series} 2050 -300 0 0 0.17 0.17 {}
T {M14: W=1 L=0.15. pull-down, SB input at the bottom
(conducts whenever SB is high, whatever Q is)} 2020 -190 0 0 0.17 0.17 {}
C {lab_pin.sym} 800 -60 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 800 240 0 0 {name=l31 lab=VSS}
N 800 -60 2000 -60 {lab=VDD}
N 800 240 2000 240 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 10 0 0 {name=M23 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 10 920 -20 {lab=VDD}
N 920 -20 920 -60 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 150 920 180 {lab=VSS}
N 920 180 920 240 {lab=VSS}
N 880 10 880 150 {lab=ON}
N 820 80 880 80 {lab=ON}
C {lab_pin.sym} 820 80 0 0 {name=l32 lab=ON}
N 920 40 920 120 {lab=ONI}
N 920 80 1280 80 {lab=ONI}
C {lab_wire.sym} 1230 80 0 0 {name=l33 lab=ONI}
T {M23: W=0.84 L=0.25. mirror of M19} 1010 -10 0 0 0.17 0.17 {}
T {M24: W=0.42 L=0.15. mirror of M20} 1010 130 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 10 0 0 {name=M25 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 10 1320 -20 {lab=VDD}
N 1320 -20 1320 -60 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 150 1320 180 {lab=VSS}
N 1320 180 1320 240 {lab=VSS}
N 1280 10 1280 150 {lab=ONI}
N 1320 40 1320 120 {lab=RB}
N 1320 80 1680 80 {lab=RB}
C {lab_wire.sym} 1630 80 0 0 {name=l34 lab=RB}
T {M25: W=0.84 L=0.25. mirror of M21: RB = ON} 1410 -10 0 0 0.17 0.17 {}
T {M26: W=0.42 L=0.15. mirror of M22} 1410 130 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 10 0 0 {name=M15 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 10 1720 -20 {lab=VDD}
N 1720 -20 1720 -60 {lab=VDD}
N 1680 10 1680 190 {lab=RB}
N 1680 190 1840 190 {lab=RB}
N 1720 40 1880 40 {lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 1860 10 0 0 {name=M16 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1880 10 1880 -20 {lab=VDD}
N 1880 -20 1880 -60 {lab=VDD}
N 1880 40 1880 70 {lab=QB}
N 1880 55 2340 55 {lab=QB}
N 1840 10 1840 100 {lab=Q}
C {lab_pin.sym} 1840 100 0 0 {name=l35 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1860 100 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1880 100 1970 100 {lab=VSS}
C {lab_pin.sym} 1970 100 0 1 {name=l36 lab=VSS}
N 1880 130 1880 160 {lab=NQ2}
C {lab_pin.sym} 1880 145 0 0 {name=l37 lab=NQ2}
C {sky130_fd_pr/nfet_01v8.sym} 1860 190 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1880 190 1880 220 {lab=VSS}
N 1880 220 1880 240 {lab=VSS}
T {M15: W=1 L=0.25. SR NAND (QB side), reset input RB
(= ON buffered); mirror of M11} 2020 -40 0 0 0.17 0.17 {}
T {M16: W=1 L=0.25. SR NAND (QB side), feedback input} 2020 0 0 0 0.17 0.17 {}
T {M17: W=1 L=0.15. mirror of M13} 2050 80 0 0 0.17 0.17 {}
T {M18: W=1 L=0.15. mirror of M14} 2020 170 0 0 0.17 0.17 {}
