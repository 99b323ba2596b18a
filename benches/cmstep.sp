* titlna cmstep: common-mode loop step response at the core's boundary
.include spice/pdctl.spice
.include spice/core.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=1
iref vdd irefpin dc 10u

* the amplifier with its CMFB sense reached through the step sources
xcore gp gn outp outn senp senn vbhead vbpc vbtail vdd 0 core
.include benches/periphery.inc

* a 10 mV step in series with both sense inputs, 5 ns edge at 2 us, acts as a step of the CM reference
vsp senp outp pwl(0 0 2u 0 2.005u 10m)
vsn senn outn pwl(0 0 2u 0 2.005u 10m)

* transducer source
vtx m3 inn dc 0

.options method=gear reltol=1e-5 vntol=1e-7 klu
.control
set num_threads=1
save v(outp) v(outn)
tran 1n 12u 0 2n

* the outputs move by minus the step times T/(1+T)
let cm = (v(outp)+v(outn))/2
meas tran cm0 find cm at=1.99u
meas tran cmend find cm at=12u
let resp = (cm0-cm)/(cm0-cmend)
meas tran peak max resp from=2u to=12u
let over = peak-1
if over < 0
  let over = 0
end
let err = abs(resp-1)
meas tran tsettle when err=0.01 fall=last from=2u
let final_ratio = (cm0-cmend)/10m
let cm_overshoot_pct = 100*over
let cm_settle_us = (tsettle-2e-6)*1e6
echo "cm_final_ratio = $&final_ratio"
if peak > 0
  echo "cm_overshoot_pct = $&cm_overshoot_pct"
  echo "cm_settle_us = $&cm_settle_us"
end
.endc
.end
