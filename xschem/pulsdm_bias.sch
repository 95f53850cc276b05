v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulsdm_bias: constant-gm (beta-multiplier) bias on res_high_po with zero-static-current start-up, power-down (PD high = off), IB1/IB2 1 uA sources, VOCM = VDD/2 and VCMI = 5/16 VDD buffered and decoupled on MIM. Written by xschem/gen/pulsdm_bias.py from its device table} -200 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=PD}
C {opin.sym} -200 -80 0 0 {name=p4 lab=IB1}
C {opin.sym} -200 -40 0 0 {name=p5 lab=IB2}
C {opin.sym} -200 0 0 0 {name=p6 lab=VOCM}
C {opin.sym} -200 40 0 0 {name=p7 lab=VCMI}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MI1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MI1: W=0.42 L=0.5, PD inverter: min W, L=0.5 for low off-leakage; drives gates only} 140 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 130 0 1 {name=l1 lab=PDB}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 220 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MI2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MI2: W=0.42 L=0.5, PD inverter pull-down, as MI1} 560 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=PDB}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=MN1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN1: W=4 L=4, unit NMOS of the beta multiplier: W/L=1 at 1 uA is near weak inversion (gm/Id high); L=4 for match and rout} 980 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=VNB}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=VNB}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=MN2a L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN2a: W=4 L=4, one of K=4 units (separate for mismatch): K=4 sets dVgs = I*RB} 1400 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 70 0 1 {name=l13 lab=VPB}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=VNB}
C {lab_pin.sym} 1480 130 0 1 {name=l15 lab=VR}
C {lab_pin.sym} 1480 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=MN2b L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN2b: W=4 L=4, one of K=4 units (separate for mismatch): K=4 sets dVgs = I*RB} 1820 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 70 0 1 {name=l17 lab=VPB}
C {lab_pin.sym} 1860 100 0 0 {name=l18 lab=VNB}
C {lab_pin.sym} 1900 130 0 1 {name=l19 lab=VR}
C {lab_pin.sym} 1900 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MN2c L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN2c: W=4 L=4, one of K=4 units (separate for mismatch): K=4 sets dVgs = I*RB} 2240 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 70 0 1 {name=l21 lab=VPB}
C {lab_pin.sym} 2280 100 0 0 {name=l22 lab=VNB}
C {lab_pin.sym} 2320 130 0 1 {name=l23 lab=VR}
C {lab_pin.sym} 2320 100 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 100 0 0 {name=MN2d L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN2d: W=4 L=4, one of K=4 units (separate for mismatch): K=4 sets dVgs = I*RB} 2660 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2740 70 0 1 {name=l25 lab=VPB}
C {lab_pin.sym} 2700 100 0 0 {name=l26 lab=VNB}
C {lab_pin.sym} 2740 130 0 1 {name=l27 lab=VR}
C {lab_pin.sym} 2740 100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3140 100 0 0 {name=RB W=0.35 L=56 model=res_high_po spiceprefix=X mult=1}
T {RB: W=0.35 L=56, sets the current: about 57 kohm for 1.0 uA at tt (325 ohm/sq, W=0.35)} 3080 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 3140 70 0 0 {name=l29 lab=VR}
C {lab_pin.sym} 3140 130 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 3120 100 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=MP3 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MP3: W=6 L=8, PMOS mirror diode: L=8 keeps lambda small so IB holds within about 1 % over 0.3-0.9 V; W/L 0.75 (Vsg 1.18-1.27 V) still leaves >= 0.3 V across MN2 at ss_cold; a wider one lost output resistance} 140 405 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 390 0 1 {name=l32 lab=VPB}
C {lab_pin.sym} 180 360 0 0 {name=l33 lab=VPB}
C {lab_pin.sym} 220 330 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 220 360 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 360 0 0 {name=MP4 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MP4: W=6 L=8, mirror into MN1: same as MP3} 560 405 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 390 0 1 {name=l36 lab=VNB}
C {lab_pin.sym} 600 360 0 0 {name=l37 lab=VPB}
C {lab_pin.sym} 640 330 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 640 360 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=MPO1 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MPO1: W=6 L=8, IB1 source, 1:1 with MP3; long L for output resistance} 980 405 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 390 0 1 {name=l40 lab=IB1}
C {lab_pin.sym} 1020 360 0 0 {name=l41 lab=VPB}
C {lab_pin.sym} 1060 330 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1060 360 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 360 0 0 {name=MPO2 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MPO2: W=6 L=8, IB2 source, 1:1 with MP3; long L for output resistance} 1400 405 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 390 0 1 {name=l44 lab=IB2}
C {lab_pin.sym} 1440 360 0 0 {name=l45 lab=VPB}
C {lab_pin.sym} 1480 330 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1480 360 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 360 0 0 {name=MS1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MS1: W=0.42 L=4, start-up pull on VPB: min W and L=4, a weak pull that starts the bias at every corner and limits the wake overshoot of IB} 1820 405 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 330 0 1 {name=l48 lab=VPB}
C {lab_pin.sym} 1860 360 0 0 {name=l49 lab=X}
C {lab_pin.sym} 1900 390 0 1 {name=l50 lab=SN}
C {lab_pin.sym} 1900 360 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 360 0 0 {name=MS2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MS2: W=0.42 L=1, start-up disarm switch: off in power-down, so no current while X is armed} 2240 405 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 330 0 1 {name=l52 lab=SN}
C {lab_pin.sym} 2280 360 0 0 {name=l53 lab=PDB}
C {lab_pin.sym} 2320 390 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2320 360 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 360 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MS3: W=1 L=1, clears X once VNB rises: W/L=1 sinks far more than CX*dVDD/dt} 2660 405 0 0 0.15 0.15 {}
C {lab_pin.sym} 2740 330 0 1 {name=l56 lab=X}
C {lab_pin.sym} 2700 360 0 0 {name=l57 lab=VNB}
C {lab_pin.sym} 2740 390 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 2740 360 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3140 360 0 0 {name=MS4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MS4: W=0.42 L=1, re-arms X to VDD in power-down; off when running (no static current)} 3080 405 0 0 0.15 0.15 {}
C {lab_pin.sym} 3160 390 0 1 {name=l60 lab=X}
C {lab_pin.sym} 3120 360 0 0 {name=l61 lab=PDB}
C {lab_pin.sym} 3160 330 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 3160 360 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 620 0 0 {name=CX model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {CX: W=10 L=10, 0.2 pF from VDD: X follows a VDD ramp (arms start-up at power-up); top plate on X keeps X's parasitic small} 140 665 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 590 0 0 {name=l64 lab=X}
C {lab_pin.sym} 200 650 0 0 {name=l65 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 620 0 0 {name=MPD1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MPD1: W=0.42 L=0.5, PD: VPB to VDD, all PMOS sources off; min W for low leakage into VPB} 560 665 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 650 0 1 {name=l66 lab=VPB}
C {lab_pin.sym} 600 620 0 0 {name=l67 lab=PDB}
C {lab_pin.sym} 640 590 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 640 620 0 1 {name=l69 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 620 0 0 {name=MPD2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MPD2: W=0.42 L=0.5, PD: VNB to VSS, NMOS off} 980 665 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 590 0 1 {name=l70 lab=VNB}
C {lab_pin.sym} 1020 620 0 0 {name=l71 lab=PD}
C {lab_pin.sym} 1060 650 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1060 620 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 620 0 0 {name=MPD3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MPD3: W=2 L=0.5, divider switch: Ron about 5 kohm << 1.8 Mohm (VOCM_R low by about 0.3 % at ss_cold); off in power-down} 1400 665 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 650 0 1 {name=l74 lab=DT}
C {lab_pin.sym} 1440 620 0 0 {name=l75 lab=PD}
C {lab_pin.sym} 1480 590 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1480 620 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1880 620 0 0 {name=RD1 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD1: W=0.35 L=112, divider unit 1 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 1820 665 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 590 0 0 {name=l78 lab=DT}
C {lab_pin.sym} 1880 650 0 0 {name=l79 lab=DV1}
C {lab_pin.sym} 1860 620 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 620 0 0 {name=RD2 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD2: W=0.35 L=112, divider unit 2 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 2240 665 0 0 0.15 0.15 {}
C {lab_pin.sym} 2300 590 0 0 {name=l81 lab=DV1}
C {lab_pin.sym} 2300 650 0 0 {name=l82 lab=DV2}
C {lab_pin.sym} 2280 620 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2720 620 0 0 {name=RD3 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD3: W=0.35 L=112, divider unit 3 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 2660 665 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 590 0 0 {name=l84 lab=DV2}
C {lab_pin.sym} 2720 650 0 0 {name=l85 lab=DV3}
C {lab_pin.sym} 2700 620 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3140 620 0 0 {name=RD4 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD4: W=0.35 L=112, divider unit 4 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 3080 665 0 0 0.15 0.15 {}
C {lab_pin.sym} 3140 590 0 0 {name=l87 lab=DV3}
C {lab_pin.sym} 3140 650 0 0 {name=l88 lab=DV4}
C {lab_pin.sym} 3120 620 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 880 0 0 {name=RD5 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD5: W=0.35 L=112, divider unit 5 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 140 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 850 0 0 {name=l90 lab=DV4}
C {lab_pin.sym} 200 910 0 0 {name=l91 lab=DV5}
C {lab_pin.sym} 180 880 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 880 0 0 {name=RD6 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD6: W=0.35 L=112, divider unit 6 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 560 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 850 0 0 {name=l93 lab=DV5}
C {lab_pin.sym} 620 910 0 0 {name=l94 lab=DV6}
C {lab_pin.sym} 600 880 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 880 0 0 {name=RD7 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD7: W=0.35 L=112, divider unit 7 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 980 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 850 0 0 {name=l96 lab=DV6}
C {lab_pin.sym} 1040 910 0 0 {name=l97 lab=DV7}
C {lab_pin.sym} 1020 880 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1460 880 0 0 {name=RD8 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD8: W=0.35 L=112, divider unit 8 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 1400 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 850 0 0 {name=l99 lab=DV7}
C {lab_pin.sym} 1460 910 0 0 {name=l100 lab=VOCM_R}
C {lab_pin.sym} 1440 880 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1880 880 0 0 {name=RD9 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD9: W=0.35 L=112, divider unit 9 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 1820 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 850 0 0 {name=l102 lab=VOCM_R}
C {lab_pin.sym} 1880 910 0 0 {name=l103 lab=DV9}
C {lab_pin.sym} 1860 880 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 880 0 0 {name=RD10 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD10: W=0.35 L=112, divider unit 10 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 2240 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 2300 850 0 0 {name=l105 lab=DV9}
C {lab_pin.sym} 2300 910 0 0 {name=l106 lab=DV10}
C {lab_pin.sym} 2280 880 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2720 880 0 0 {name=RD11 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD11: W=0.35 L=112, divider unit 11 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 2660 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 850 0 0 {name=l108 lab=DV10}
C {lab_pin.sym} 2720 910 0 0 {name=l109 lab=VCMI_R}
C {lab_pin.sym} 2700 880 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3140 880 0 0 {name=RD12 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD12: W=0.35 L=112, divider unit 12 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 3080 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 3140 850 0 0 {name=l111 lab=VCMI_R}
C {lab_pin.sym} 3140 910 0 0 {name=l112 lab=DV12}
C {lab_pin.sym} 3120 880 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1140 0 0 {name=RD13 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD13: W=0.35 L=112, divider unit 13 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 140 1185 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 1110 0 0 {name=l114 lab=DV12}
C {lab_pin.sym} 200 1170 0 0 {name=l115 lab=DV13}
C {lab_pin.sym} 180 1140 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 1140 0 0 {name=RD14 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD14: W=0.35 L=112, divider unit 14 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 560 1185 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1110 0 0 {name=l117 lab=DV13}
C {lab_pin.sym} 620 1170 0 0 {name=l118 lab=DV14}
C {lab_pin.sym} 600 1140 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1140 0 0 {name=RD15 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD15: W=0.35 L=112, divider unit 15 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 980 1185 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 1110 0 0 {name=l120 lab=DV14}
C {lab_pin.sym} 1040 1170 0 0 {name=l121 lab=DV15}
C {lab_pin.sym} 1020 1140 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1460 1140 0 0 {name=RD16 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
T {RD16: W=0.35 L=112, divider unit 16 of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt} 1400 1185 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 1110 0 0 {name=l123 lab=DV15}
C {lab_pin.sym} 1460 1170 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1440 1140 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1140 0 0 {name=MA1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MA1: W=8 L=1, VOCM buffer + input: lvt so the tail keeps headroom at 0.81 V in; W/L=8 runs near weak inversion for the most gm at 0.5 uA (low output resistance)} 1820 1185 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 1110 0 1 {name=l126 lab=MA}
C {lab_pin.sym} 1860 1140 0 0 {name=l127 lab=VOCM_R}
C {lab_pin.sym} 1900 1170 0 1 {name=l128 lab=TA}
C {lab_pin.sym} 1900 1140 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1140 0 0 {name=MA2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MA2: W=8 L=1, VOCM buffer - input (output fed back), matched to MA1} 2240 1185 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 1110 0 1 {name=l130 lab=VOCM}
C {lab_pin.sym} 2280 1140 0 0 {name=l131 lab=VOCM}
C {lab_pin.sym} 2320 1170 0 1 {name=l132 lab=TA}
C {lab_pin.sym} 2320 1140 0 1 {name=l133 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1140 0 0 {name=MA3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MA3: W=4 L=4, VOCM buffer mirror diode: L=4 for match} 2660 1185 0 0 0.15 0.15 {}
C {lab_pin.sym} 2740 1170 0 1 {name=l134 lab=MA}
C {lab_pin.sym} 2700 1140 0 0 {name=l135 lab=MA}
C {lab_pin.sym} 2740 1110 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 2740 1140 0 1 {name=l137 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3140 1140 0 0 {name=MA4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MA4: W=4 L=4, VOCM buffer mirror output, matched to MA3} 3080 1185 0 0 0.15 0.15 {}
C {lab_pin.sym} 3160 1170 0 1 {name=l138 lab=VOCM}
C {lab_pin.sym} 3120 1140 0 0 {name=l139 lab=MA}
C {lab_pin.sym} 3160 1110 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 3160 1140 0 1 {name=l141 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MN5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN5: W=4 L=4, VOCM buffer tail: copy of MN1, 1 uA} 140 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1370 0 1 {name=l142 lab=TA}
C {lab_pin.sym} 180 1400 0 0 {name=l143 lab=VNB}
C {lab_pin.sym} 220 1430 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 220 1400 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 1400 0 0 {name=MA5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MA5: W=0.42 L=0.5, PD: mirror gate MA to VDD} 560 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 1430 0 1 {name=l146 lab=MA}
C {lab_pin.sym} 600 1400 0 0 {name=l147 lab=PDB}
C {lab_pin.sym} 640 1370 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 640 1400 0 1 {name=l149 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MA6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MA6: W=0.42 L=0.5, PD: VOCM to VSS} 980 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 1370 0 1 {name=l150 lab=VOCM}
C {lab_pin.sym} 1020 1400 0 0 {name=l151 lab=PD}
C {lab_pin.sym} 1060 1430 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 1060 1400 0 1 {name=l153 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1400 0 0 {name=COCM model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {COCM: W=50 L=50, 5 pF decoupling of VOCM: switched 0.3 pF loads move it < 2 mV after a phase} 1400 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 1370 0 0 {name=l154 lab=VOCM}
C {lab_pin.sym} 1460 1430 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1400 0 0 {name=MB1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MB1: W=10 L=1, VCMI buffer + input: lvt PMOS so a 0.5 V input leaves tail headroom at ss_cold; W/L=10 near weak inversion for the most gm at 0.5 uA} 1820 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 1430 0 1 {name=l156 lab=MB}
C {lab_pin.sym} 1860 1400 0 0 {name=l157 lab=VCMI_R}
C {lab_pin.sym} 1900 1370 0 1 {name=l158 lab=TB}
C {lab_pin.sym} 1900 1400 0 1 {name=l159 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1400 0 0 {name=MB2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MB2: W=10 L=1, VCMI buffer - input (output fed back), matched to MB1} 2240 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 1430 0 1 {name=l160 lab=VCMI}
C {lab_pin.sym} 2280 1400 0 0 {name=l161 lab=VCMI}
C {lab_pin.sym} 2320 1370 0 1 {name=l162 lab=TB}
C {lab_pin.sym} 2320 1400 0 1 {name=l163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1400 0 0 {name=MB3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MB3: W=4 L=4, VCMI buffer mirror diode: L=4 for match} 2660 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 2740 1370 0 1 {name=l164 lab=MB}
C {lab_pin.sym} 2700 1400 0 0 {name=l165 lab=MB}
C {lab_pin.sym} 2740 1430 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 2740 1400 0 1 {name=l167 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1400 0 0 {name=MB4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MB4: W=4 L=4, VCMI buffer mirror output, matched to MB3} 3080 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 3160 1370 0 1 {name=l168 lab=VCMI}
C {lab_pin.sym} 3120 1400 0 0 {name=l169 lab=MB}
C {lab_pin.sym} 3160 1430 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 3160 1400 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1660 0 0 {name=MP5 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MP5: W=6 L=8, VCMI buffer tail: copy of MP3, 1 uA} 140 1705 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1690 0 1 {name=l172 lab=TB}
C {lab_pin.sym} 180 1660 0 0 {name=l173 lab=VPB}
C {lab_pin.sym} 220 1630 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 220 1660 0 1 {name=l175 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1660 0 0 {name=MB5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MB5: W=0.42 L=0.5, PD: mirror gate MB to VSS} 560 1705 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 1630 0 1 {name=l176 lab=MB}
C {lab_pin.sym} 600 1660 0 0 {name=l177 lab=PD}
C {lab_pin.sym} 640 1690 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 640 1660 0 1 {name=l179 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1660 0 0 {name=MB6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MB6: W=0.42 L=0.5, PD: VCMI to VSS} 980 1705 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 1630 0 1 {name=l180 lab=VCMI}
C {lab_pin.sym} 1020 1660 0 0 {name=l181 lab=PD}
C {lab_pin.sym} 1060 1690 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1060 1660 0 1 {name=l183 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1660 0 0 {name=CCMI model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {CCMI: W=50 L=50, 5 pF decoupling of VCMI, as COCM} 1400 1705 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 1630 0 0 {name=l184 lab=VCMI}
C {lab_pin.sym} 1460 1690 0 0 {name=l185 lab=VSS}
T {Bottom plates: COCM and CCMI sit on VSS and CX's on VDD, so no bottom-plate parasitic lands on a signal node (no CW estimate needed).} -200 1920 0 0 0.2 0.2 {}
