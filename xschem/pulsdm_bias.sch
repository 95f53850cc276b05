v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulsdm_bias: constant-gm (beta-multiplier) bias on res_high_po with zero-static-current start-up, power-down (PD high = off),
IB1/IB2 1 uA sources, VOCM = VDD/2 and VCMI = 5/16 VDD buffered and decoupled on MIM.} -160 -760 0 0 0.3 0.3 {}
T {Bottom plates: COCM and CCMI sit on VSS and CX's on VDD, so no bottom-plate parasitic lands on a signal node (no CW estimate needed).} -160 560 0 0 0.2 0.2 {}
T {PD inverter} -60 -600 0 0 0.4 0.4 {}
T {start-up} 480 -600 0 0 0.4 0.4 {}
T {constant-gm core (K=4) and power-down} 960 -600 0 0 0.4 0.4 {}
T {output mirrors} 1460 -600 0 0 0.4 0.4 {}
T {VOCM / VCMI divider} 2040 -600 0 0 0.4 0.4 {}
T {VOCM buffer} 2700 -600 0 0 0.4 0.4 {}
T {VCMI buffer} 3600 -600 0 0 0.4 0.4 {}
C {iopin.sym} -160 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 500 0 1 {name=p2 lab=VSS}
C {ipin.sym} -60 0 0 0 {name=p3 lab=PD}
C {opin.sym} 1600 -300 0 0 {name=p4 lab=IB1}
C {opin.sym} 1800 -300 0 0 {name=p5 lab=IB2}
C {opin.sym} 3360 -300 0 0 {name=p6 lab=VOCM}
C {opin.sym} 4200 -200 0 0 {name=p7 lab=VCMI}
N -160 -500 4200 -500 {lab=VDD}
N -160 500 4200 500 {lab=VSS}
N -60 0 80 0 {lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=MI1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 -60 120 -90 {lab=VDD}
N 120 -90 120 -500 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MI2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 60 120 90 {lab=VSS}
N 120 90 120 500 {lab=VSS}
N 80 -60 80 60 {lab=PD}
N 120 -30 120 30 {lab=PDB}
N 120 0 240 0 {lab=PDB}
C {lab_pin.sym} 240 0 0 1 {name=l1 lab=PDB}
T {MI1: W=0.42 L=0.5. PD inverter: min W, L=0.5
for low off-leakage; drives gates only} 140 -200 0 0 0.15 0.15 {}
T {MI2: W=0.42 L=0.5. PD inverter
pull-down, as MI1} 140 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -280 2 0 {name=CX model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 500 -310 500 -500 {lab=VDD}
N 500 -250 620 -250 {lab=X}
T {CX: W=10 L=10. 0.2 pF from VDD: X follows
a VDD ramp (arms start-up at power-up);
top plate on X keeps X's parasitic small} 180 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MS4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -400 620 -430 {lab=VDD}
N 620 -430 620 -500 {lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l2 lab=PDB}
N 620 -370 620 270 {lab=X}
C {lab_pin.sym} 620 -160 0 0 {name=l3 lab=X}
T {MS4: W=0.42 L=1. re-arms X to VDD in
power-down; off when running (no static current)} 640 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -100 0 0 {name=MS1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -100 720 -100 {lab=X}
N 760 -130 760 -180 {lab=VPB}
C {lab_pin.sym} 760 -180 0 1 {name=l4 lab=VPB}
N 760 -100 850 -100 {lab=VSS}
C {lab_pin.sym} 850 -100 0 1 {name=l5 lab=VSS}
N 760 -70 760 0 {lab=SN}
C {lab_pin.sym} 760 -35 0 0 {name=l6 lab=SN}
T {MS1: W=0.42 L=4. start-up pull on VPB:
min W and L=4, a weak pull that starts the
bias at every corner and limits the wake
overshoot of IB} 300 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 30 0 0 {name=MS2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=PDB}
N 760 30 760 60 {lab=VSS}
N 760 60 760 500 {lab=VSS}
T {MS2: W=0.42 L=1. start-up disarm switch:
off in power-down, so no current while
X is armed} 300 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l8 lab=VNB}
N 620 300 620 330 {lab=VSS}
N 620 330 620 500 {lab=VSS}
T {MS3: W=1 L=1. clears X once VNB rises:
W/L=1 sinks far more than CX*dVDD/dt} 300 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -400 0 1 {name=MP4 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1000 -400 1000 -430 {lab=VDD}
N 1000 -430 1000 -500 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -400 0 0 {name=MP3 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1160 -400 1160 -430 {lab=VDD}
N 1160 -430 1160 -500 {lab=VDD}
N 1040 -400 1120 -400 {lab=VPB}
N 1080 -400 1080 -340 {lab=VPB}
N 1080 -340 1160 -340 {lab=VPB}
N 1160 -340 1320 -340 {lab=VPB}
N 1000 -370 1000 270 {lab=VNB}
N 1160 -370 1160 270 {lab=VPB}
C {lab_pin.sym} 1000 0 0 0 {name=l9 lab=VNB}
C {lab_pin.sym} 1160 0 0 1 {name=l10 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MPD1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 -400 1320 -430 {lab=VDD}
N 1320 -430 1320 -500 {lab=VDD}
N 1320 -370 1320 -340 {lab=VPB}
C {lab_pin.sym} 1280 -400 0 0 {name=l11 lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} 880 160 0 0 {name=MPD2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 160 0 0 {name=l12 lab=PD}
N 900 130 900 100 {lab=VNB}
N 900 100 1000 100 {lab=VNB}
N 900 160 900 190 {lab=VSS}
N 900 190 900 500 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 300 0 1 {name=MN1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 300 1000 330 {lab=VSS}
N 1000 330 1000 500 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 300 0 0 {name=MN2a L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1040 300 1120 300 {lab=VNB}
N 1080 300 1080 240 {lab=VNB}
N 1080 240 1000 240 {lab=VNB}
N 1160 300 1250 300 {lab=VSS}
C {lab_pin.sym} 1250 300 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 0 {name=MN2b L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1340 300 1340 340 {lab=VNB}
C {lab_pin.sym} 1340 340 0 0 {name=l14 lab=VNB}
N 1380 300 1470 300 {lab=VSS}
C {lab_pin.sym} 1470 300 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1580 300 0 0 {name=MN2c L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1560 300 1560 340 {lab=VNB}
C {lab_pin.sym} 1560 340 0 0 {name=l16 lab=VNB}
N 1600 300 1690 300 {lab=VSS}
C {lab_pin.sym} 1690 300 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MN2d L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1780 300 1780 340 {lab=VNB}
C {lab_pin.sym} 1780 340 0 0 {name=l18 lab=VNB}
N 1820 300 1910 300 {lab=VSS}
C {lab_pin.sym} 1910 300 0 1 {name=l19 lab=VSS}
N 1160 240 1820 240 {lab=VPB}
N 1380 270 1380 240 {lab=VPB}
N 1600 270 1600 240 {lab=VPB}
N 1820 270 1820 240 {lab=VPB}
N 1160 330 1160 360 {lab=VR}
N 1380 330 1380 360 {lab=VR}
N 1600 330 1600 360 {lab=VR}
N 1820 330 1820 360 {lab=VR}
N 1160 360 1820 360 {lab=VR}
C {lab_wire.sym} 1300 360 0 0 {name=l20 lab=VR}
C {sky130_fd_pr/res_high_po.sym} 1490 420 0 0 {name=RB W=0.35 L=56 model=res_high_po spiceprefix=X mult=1}
N 1490 360 1490 390 {lab=VR}
N 1490 450 1490 500 {lab=VSS}
C {lab_pin.sym} 1470 420 0 0 {name=l21 lab=VSS}
T {MP4: W=6 L=8. mirror into MN1: same as MP3} 1200 -240 0 0 0.15 0.15 {}
T {MP3: W=6 L=8. PMOS mirror diode: L=8 keeps lambda small so IB holds
within about 1 % over 0.3-0.9 V; W/L 0.75 (Vsg 1.18-1.27 V) still leaves
>= 0.3 V across MN2 at ss_cold; a wider one lost output resistance} 1200 -200 0 0 0.15 0.15 {}
T {MPD1: W=0.42 L=0.5. PD: VPB to VDD, all PMOS sources off;
min W for low leakage into VPB} 1200 -130 0 0 0.15 0.15 {}
T {MPD2: W=0.42 L=0.5. PD: VNB to VSS, NMOS off} 1200 -80 0 0 0.15 0.15 {}
T {MN1: W=4 L=4. unit NMOS of the beta multiplier: W/L=1 at 1 uA
is near weak inversion (gm/Id high); L=4 for match and rout} 1200 -40 0 0 0.15 0.15 {}
T {MN2a..MN2d: W=4 L=4 each. K=4 units (separate for mismatch):
K=4 sets dVgs = I*RB} 1200 20 0 0 0.15 0.15 {}
T {RB: W=0.35 L=56. sets the current: about 57 kohm
for 1.0 uA at tt (325 ohm/sq, W=0.35)} 1580 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MPO1 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 -400 1520 -430 {lab=VDD}
N 1520 -430 1520 -500 {lab=VDD}
C {lab_pin.sym} 1480 -400 0 0 {name=l22 lab=VPB}
N 1520 -370 1520 -300 {lab=IB1}
N 1520 -300 1600 -300 {lab=IB1}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MPO2 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 -400 1720 -430 {lab=VDD}
N 1720 -430 1720 -500 {lab=VDD}
C {lab_pin.sym} 1680 -400 0 0 {name=l23 lab=VPB}
N 1720 -370 1720 -300 {lab=IB2}
N 1720 -300 1800 -300 {lab=IB2}
T {MPO1, MPO2: W=6 L=8. IB1 / IB2 sources,
1:1 with MP3; long L for output resistance} 1540 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -430 0 0 {name=MPD3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2100 -430 2100 -460 {lab=VDD}
N 2100 -460 2100 -500 {lab=VDD}
C {lab_pin.sym} 2060 -430 0 0 {name=l24 lab=PD}
N 2100 -400 2100 -370 {lab=DT}
C {lab_pin.sym} 2100 -385 0 1 {name=l25 lab=DT}
T {MPD3: W=2 L=0.5. divider switch: Ron about 5 kohm << 1.8 Mohm
(VOCM_R low by about 0.3 % at ss_cold); off in power-down} 2190 -480 0 0 0.15 0.15 {}
N 2080 -340 2080 500 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 -340 0 0 {name=RD1 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2100 -310 2100 -290 {lab=DV1}
C {lab_pin.sym} 2100 -300 0 1 {name=l26 lab=DV1}
C {sky130_fd_pr/res_high_po.sym} 2100 -260 0 0 {name=RD2 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2100 -230 2100 -210 {lab=DV2}
C {lab_pin.sym} 2100 -220 0 1 {name=l27 lab=DV2}
C {sky130_fd_pr/res_high_po.sym} 2100 -180 0 0 {name=RD3 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2100 -150 2100 -130 {lab=DV3}
C {lab_pin.sym} 2100 -140 0 1 {name=l28 lab=DV3}
C {sky130_fd_pr/res_high_po.sym} 2100 -100 0 0 {name=RD4 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2100 -70 2100 -50 {lab=DV4}
C {lab_pin.sym} 2100 -60 0 1 {name=l29 lab=DV4}
C {sky130_fd_pr/res_high_po.sym} 2100 -20 0 0 {name=RD5 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2100 10 2100 30 {lab=DV5}
C {lab_pin.sym} 2100 20 0 1 {name=l30 lab=DV5}
C {sky130_fd_pr/res_high_po.sym} 2100 60 0 0 {name=RD6 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2100 90 2100 110 {lab=DV6}
C {lab_pin.sym} 2100 100 0 1 {name=l31 lab=DV6}
C {sky130_fd_pr/res_high_po.sym} 2100 140 0 0 {name=RD7 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2100 170 2100 190 {lab=DV7}
C {lab_pin.sym} 2100 180 0 1 {name=l32 lab=DV7}
C {sky130_fd_pr/res_high_po.sym} 2100 220 0 0 {name=RD8 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2100 250 2100 280 {lab=VOCM_R}
C {lab_pin.sym} 2100 280 0 1 {name=l33 lab=VOCM_R}
N 2350 -370 2350 -400 {lab=VOCM_R}
C {lab_pin.sym} 2350 -400 0 1 {name=l34 lab=VOCM_R}
N 2330 -340 2330 500 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2350 -340 0 0 {name=RD9 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2350 -310 2350 -290 {lab=DV9}
C {lab_pin.sym} 2350 -300 0 1 {name=l35 lab=DV9}
C {sky130_fd_pr/res_high_po.sym} 2350 -260 0 0 {name=RD10 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2350 -230 2350 -210 {lab=DV10}
C {lab_pin.sym} 2350 -220 0 1 {name=l36 lab=DV10}
C {sky130_fd_pr/res_high_po.sym} 2350 -180 0 0 {name=RD11 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2350 -150 2350 -130 {lab=VCMI_R}
C {lab_pin.sym} 2350 -140 0 1 {name=l37 lab=VCMI_R}
C {sky130_fd_pr/res_high_po.sym} 2350 -100 0 0 {name=RD12 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2350 -70 2350 -50 {lab=DV12}
C {lab_pin.sym} 2350 -60 0 1 {name=l38 lab=DV12}
C {sky130_fd_pr/res_high_po.sym} 2350 -20 0 0 {name=RD13 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2350 10 2350 30 {lab=DV13}
C {lab_pin.sym} 2350 20 0 1 {name=l39 lab=DV13}
C {sky130_fd_pr/res_high_po.sym} 2350 60 0 0 {name=RD14 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2350 90 2350 110 {lab=DV14}
C {lab_pin.sym} 2350 100 0 1 {name=l40 lab=DV14}
C {sky130_fd_pr/res_high_po.sym} 2350 140 0 0 {name=RD15 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2350 170 2350 190 {lab=DV15}
C {lab_pin.sym} 2350 180 0 1 {name=l41 lab=DV15}
C {sky130_fd_pr/res_high_po.sym} 2350 220 0 0 {name=RD16 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
N 2350 250 2350 500 {lab=VSS}
T {RD1..RD16: W=0.35 L=112 each. divider units
1..16 of 16 (separate for match): 112 kohm,
1.8 Mohm in all, 1 uA at tt. VOCM_R = 8/16 VDD,
VCMI_R = 5/16 VDD} 2110 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -400 0 0 {name=MA5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2580 -400 2580 -430 {lab=VDD}
N 2580 -430 2580 -500 {lab=VDD}
C {lab_pin.sym} 2540 -400 0 0 {name=l42 lab=PDB}
N 2580 -370 2580 -320 {lab=MA}
N 2580 -320 2760 -320 {lab=MA}
T {MA5: W=0.42 L=0.5. PD:
mirror gate MA to VDD} 2480 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -400 0 1 {name=MA3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2760 -400 2760 -430 {lab=VDD}
N 2760 -430 2760 -500 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -400 0 0 {name=MA4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2960 -400 2960 -430 {lab=VDD}
N 2960 -430 2960 -500 {lab=VDD}
N 2800 -400 2920 -400 {lab=MA}
N 2860 -400 2860 -340 {lab=MA}
N 2860 -340 2760 -340 {lab=MA}
N 2760 -370 2760 70 {lab=MA}
N 2960 -370 2960 70 {lab=VOCM}
C {lab_pin.sym} 2760 -200 0 0 {name=l43 lab=MA}
T {MA3: W=4 L=4. mirror diode:
L=4 for match} 2780 -270 0 0 0.15 0.15 {}
T {MA4: W=4 L=4. mirror output,
matched to MA3} 2780 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 100 0 0 {name=MA1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2720 100 2660 100 {lab=VOCM_R}
C {lab_pin.sym} 2660 100 0 0 {name=l44 lab=VOCM_R}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 100 0 1 {name=MA2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2760 100 2960 100 {lab=VSS}
C {lab_wire.sym} 2880 100 0 0 {name=l45 lab=VSS}
N 3000 100 3000 -300 {lab=VOCM}
N 2960 -300 3360 -300 {lab=VOCM}
N 2760 130 2760 160 {lab=TA}
N 2760 160 2960 160 {lab=TA}
N 2960 160 2960 130 {lab=TA}
C {lab_wire.sym} 2820 160 0 0 {name=l46 lab=TA}
T {MA1: W=8 L=1. + input: lvt so the tail keeps
headroom at 0.81 V in; W/L=8 runs near weak
inversion for the most gm at 0.5 uA (low
output resistance)} 2780 -150 0 0 0.15 0.15 {}
T {MA2: W=8 L=1. - input (output fed
back), matched to MA1} 2780 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 220 0 0 {name=MN5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 220 0 0 {name=l47 lab=VNB}
N 2860 160 2860 190 {lab=TA}
N 2860 220 2860 250 {lab=VSS}
N 2860 250 2860 500 {lab=VSS}
T {MN5: W=4 L=4. tail:
copy of MN1, 1 uA} 2880 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 200 0 0 {name=MA6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 200 0 0 {name=l48 lab=PD}
N 3140 170 3140 -300 {lab=VOCM}
N 3140 200 3140 230 {lab=VSS}
N 3140 230 3140 500 {lab=VSS}
T {MA6: W=0.42 L=0.5.
PD: VOCM to VSS} 2880 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3260 0 0 0 {name=COCM model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 3260 -30 3260 -300 {lab=VOCM}
N 3260 30 3260 500 {lab=VSS}
T {COCM: W=50 L=50. 5 pF decoupling
of VOCM: switched 0.3 pF loads move
it < 2 mV after a phase} 3280 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 -420 0 0 {name=MP5 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3740 -420 3740 -450 {lab=VDD}
N 3740 -450 3740 -500 {lab=VDD}
C {lab_pin.sym} 3700 -420 0 0 {name=l49 lab=VPB}
N 3740 -390 3740 -360 {lab=TB}
N 3640 -360 3840 -360 {lab=TB}
C {lab_wire.sym} 3700 -360 0 0 {name=l50 lab=TB}
T {MP5: W=6 L=8. tail:
copy of MP3, 1 uA} 3830 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3620 -300 0 0 {name=MB1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3600 -300 3540 -300 {lab=VCMI_R}
C {lab_pin.sym} 3540 -300 0 0 {name=l51 lab=VCMI_R}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3860 -300 0 1 {name=MB2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3640 -360 3640 -330 {lab=TB}
N 3840 -360 3840 -330 {lab=TB}
N 3640 -300 3840 -300 {lab=VDD}
C {lab_wire.sym} 3760 -300 0 0 {name=l52 lab=VDD}
N 3640 -270 3640 270 {lab=MB}
N 3840 -270 3840 270 {lab=VCMI}
C {lab_pin.sym} 3640 0 0 0 {name=l53 lab=MB}
N 3880 -300 3880 -200 {lab=VCMI}
N 3840 -200 4200 -200 {lab=VCMI}
T {MB1: W=10 L=1. + input: lvt PMOS so a
0.5 V input leaves tail headroom at ss_cold;
W/L=10 near weak inversion for the most
gm at 0.5 uA} 3660 -220 0 0 0.15 0.15 {}
T {MB2: W=10 L=1. - input (output
fed back), matched to MB1} 3660 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3660 300 0 1 {name=MB3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3640 300 3640 330 {lab=VSS}
N 3640 330 3640 500 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3820 300 0 0 {name=MB4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3840 300 3840 330 {lab=VSS}
N 3840 330 3840 500 {lab=VSS}
N 3680 300 3800 300 {lab=MB}
N 3740 300 3740 240 {lab=MB}
N 3740 240 3640 240 {lab=MB}
T {MB3: W=4 L=4. mirror diode:
L=4 for match} 3660 120 0 0 0.15 0.15 {}
T {MB4: W=4 L=4. mirror output,
matched to MB3} 3660 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 400 0 0 {name=MB5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 400 0 0 {name=l54 lab=PD}
N 3540 370 3540 240 {lab=MB}
N 3540 240 3640 240 {lab=MB}
N 3540 400 3540 430 {lab=VSS}
N 3540 430 3540 500 {lab=VSS}
T {MB5: W=0.42 L=0.5. PD:
mirror gate MB to VSS} 3360 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 400 0 0 {name=MB6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3940 400 0 0 {name=l55 lab=PD}
N 3980 370 3980 -200 {lab=VCMI}
N 3980 400 3980 430 {lab=VSS}
N 3980 430 3980 500 {lab=VSS}
T {MB6: W=0.42 L=0.5.
PD: VCMI to VSS} 4120 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 0 0 0 {name=CCMI model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 4100 -30 4100 -200 {lab=VCMI}
N 4100 30 4100 500 {lab=VSS}
T {CCMI: W=50 L=50. 5 pF
decoupling of VCMI, as COCM} 4120 40 0 0 0.15 0.15 {}
