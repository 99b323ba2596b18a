* titlna stab_b: signal and common-mode loop gain of channel B by double injection at the OTA outputs
.include spice/core.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=1
.param vdm=0 idm=0 vcm=0 icm=0
iref vdd irefpin dc 10u

* gain select from the chip's logic, a vdd-level output stage through 200 Ohm
.param g32=1
bg32 g32src 0 v = g32*v(vdd)
rg32 g32src g32 200

* core opened at its boundary: the OTA drives xp and xn, the loop side (sense, Rf, Cf, load) is outp and outn
xcore gp gn xp xn outp outn vbhead vbpc vbtail vdd 0 core
.include benches/periphery_b.inc

* injection in series with both OTA outputs
vip xp outp dc 0 ac {vdm+vcm}
vin xn outn dc 0 ac {vcm-vdm}
iip 0 xp dc 0 ac {idm+icm}
iin 0 xn dc 0 ac {icm-idm}

* transducer source
vtx m3 inn dc 0

* The operating point at fast_cold and 32 dB found no solution from zero; starting the gates and outputs
* near the trip point lets it converge.
.nodeset v(gp)=0.4 v(gn)=0.4 v(outp)=0.4 v(outn)=0.4 v(xp)=0.4 v(xn)=0.4

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(xp) v(xn) v(outp) v(outn) i(vip) i(vin)

* signal loop
alterparam vdm=1
reset
ac dec 40 1k 2G
let vx = v(xp)-v(xn)
let vy = v(outp)-v(outn)
let tv = -vx/vy
alterparam vdm=0
alterparam idm=1
reset
ac dec 40 1k 2G
let iy = (i(vip)-i(vin))/2
let ti = -(iy-1)/iy
let tdm = (ac1.tv*ti-1)/(ac1.tv+ti+2)

* common-mode loop
alterparam idm=0
alterparam vcm=1
reset
ac dec 40 1k 2G
let vx = (v(xp)+v(xn))/2
let vy = (v(outp)+v(outn))/2
let tv = -vx/vy
alterparam vcm=0
alterparam icm=1
reset
ac dec 40 1k 2G
let iy = (i(vip)+i(vin))/2
let ti = -(iy-1)/iy
let tcm = (ac3.tv*ti-1)/(ac3.tv+ti+2)

* margins at the last unity crossing; a loop with no gain at DC prints a margin of 0
setplot ac2
let tdb = vdb(tdm)
let tph = 180/pi*cph(tdm)
let dcdm = tdb[0]
let pm_signal_deg = 0
if dcdm > 0
  meas ac fdm when tdb=0 fall=last
  meas ac phdmc find tph when tdb=0 fall=last
  let pm_signal_deg = 180 + phdmc
  let fu = fdm/1e6
  echo "f_unity_signal_mhz = $&fu"
end
echo "loop_dc_signal_db = $&dcdm"
echo "pm_signal_deg = $&pm_signal_deg"

setplot ac4
let tdb = vdb(tcm)
let tph = 180/pi*cph(tcm)
let dccm = tdb[0]
let pm_cmfb_deg = 0
if dccm > 0
  meas ac fcm when tdb=0 fall=last
  meas ac phcmc find tph when tdb=0 fall=last
  let pm_cmfb_deg = 180 + phcmc
  let fu = fcm/1e6
  echo "f_unity_cm_mhz = $&fu"
end
echo "loop_dc_cm_db = $&dccm"
echo "pm_cmfb_deg = $&pm_cmfb_deg"
.endc
.end
