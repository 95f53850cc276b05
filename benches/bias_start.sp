pulsdm_bias start-up: VDD ramped 0 to vdd in 10 us with PD held low, time for IB1 to settle within 2 %
* Bench for row bias_start (figure bias_start.start_us). The bias alone (X1), PD held low through 1 kohm,
* each IB pin loaded as an integrator loads it: a diode-connected nfet_01v8 to VSS (W=4 L=2, with junction
* areas), through a 0 V source that reads the current. signoff supplies the models, .temp and .param vdd.
* start_us is printed only if the bias started (final IB1 above 0.2 uA) and stayed within 2 % of its final
* value over the last 10 us; otherwise it is left out and the row fails as missing.

VDD vdd 0 PWL(0 0 10u {vdd})
VSS vss 0 0
VPD pdsrc 0 0
RPD pdsrc pd 1k

X1 vdd vss pd ib1 ib2 vocm vcmi pulsdm_bias

* OTA-like loads on IB1 and IB2: diode-connected nfet_01v8 to VSS
VM1 ib1 ib1l 0
XL1 ib1l ib1l vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
VM2 ib2 ib2l 0
XL2 ib2l ib2l vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
* gear integration: trapezoidal left a slow spurious drift (about 2 % over 100 us) in kit FET currents after a
* fast step at fixed terminal voltages (scratch check: a diode-connected nfet_01v8 at constant voltage, ff_cold)
option method=gear
save i(vm1) i(vm2) i(vdd) v(vocm) v(vcmi)
tran 20n 150u 0 50n
* final values: averages over the last 10 us (these measures cannot fail once the run completes)
meas tran ib1f avg i(vm1) from=140u to=150u
meas tran ib2f avg i(vm2) from=140u to=150u
meas tran vocmf avg v(vocm) from=140u to=150u
meas tran vcmif avg v(vcmi) from=140u to=150u
meas tran iddf avg i(vdd) from=140u to=150u
let ib1_ua = ib1f*1e6
let ib2_ua = ib2f*1e6
let vocm = vocmf
let vcmi = vcmif
let idd_ua = -iddf*1e6
print ib1_ua ib2_ua vocm vcmi idd_ua
* start: last sample outside +-2 % of the final IB1, then the next sample is the first one inside for good
if ib1f > 2e-7
  let dev = abs(i(vm1)/ib1f - 1)
  let outside = dev gt 0.02
  let tlast = vecmax(time*outside)
  let tnext = vecmin(time + 1*(time le tlast))
  if tlast < 140e-6
    let start_us = tnext*1e6
    print start_us
  else
    echo "bias_start: IB1 not within 2 % of its final value over the last 10 us: no start_us"
  end
else
  echo "bias_start: IB1 final current below 0.2 uA, the bias did not start: no start_us"
end
.endc
.end
