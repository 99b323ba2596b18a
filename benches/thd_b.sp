* titlna thd_b: channel B, 1 MHz tone, then 0.5 MHz, each at 420 mVpp differential output
.include spice/core.spice
.include spice/lna_b.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=1
.param out_peak=0.21
* low_tone=0 leaves out the 0.5 MHz tone, for runs whose rows read 1 MHz only
.param low_tone=1
.csparam low_tone={low_tone}
.csparam out_peak={out_peak}
iref vdd irefpin dc 10u

* gain select from the chip's logic, a vdd-level output stage through 200 Ohm
.param g32=1
bg32 g32src 0 v = g32*v(vdd)
rg32 g32src g32 200

xlna inp inn outp outn 0 g32 irefpin vdd 0 gp gn vbhead vbpc vbtail vdd lna_b

* transducer source, the tone
vtx m3 inn dc 0 ac 1 sin(0 10m 1e6)

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(outp) v(outn) v(xlna.xcore.vtrip)

* source amplitude for out_peak at the output of this corner, 420 mVpp unless swept
ac lin 1 1e6 1e6
let vpeak = out_peak/mag(v(outp)-v(outn))
let vpk = vpeak
alter @vtx[sin] = [ 0 $&vpk 1e6 ]

* settle through the high-pass corner, then eight periods
tran 2n 30u 21.5u
let vod = v(outp)-v(outn)
write thd.raw vod

* CMFB offset of this sample, output common mode against the trip point
let cmoff = (v(outp)+v(outn))/2-v(xlna.xcore.vtrip)
meas tran cm_offset avg cmoff from=22u to=30u
let cm_offset_mv = cm_offset*1e3
echo "cm_offset_mv = $&cm_offset_mv"

* the same output at 0.5 MHz, where a leak across Rf weighs most; eight periods, 500 points each at most
if low_tone > 0
  ac lin 1 0.5e6 0.5e6
  let vpeak2 = out_peak/mag(v(outp)-v(outn))
  let vpk2 = vpeak2
  alter @vtx[sin] = [ 0 $&vpk2 0.5e6 ]
  tran 4n 38u 21.5u
  let vod = v(outp)-v(outn)
  write thd_500k.raw vod
end
.endc
.end
