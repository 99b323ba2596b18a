* titlna startup: power-up with a late reference and gate kicks, and release from held gates and outputs
.include spice/pdctl.spice
.include spice/bref.spice
.include spice/core.spice
.include spice/lna_b.spice
.include benches/fixture.inc
.param neigh_ac=0 rm_noisy=1
.param ramp=1 iref_start=0 hold=0 held_high=0
vsup sup 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
* the reference rises over 1 us: with a 0.1 us step, and the CMFB tail halved, the ramp start stopped on a
* timestep too small in a pad diode at 20 us, at tt in one run and at fast_cold in another
iref vdd irefpin pwl(0 {iref_start} 20u {iref_start} 21u 10u)

* the two-channel IP as in titlna, with channel A built from its parts so that the hold switches reach its core
xcore gp gn outp outn outp outn vbhead vbpc vbtail vdd 0 core
xbias iref_a vbhead vbpc vbtail vdd 0 bias
xfbnet inp inn gp gn outp outn blanki vddblank 0 fbnet
xinbias inp inn 0 inbias
xpda 0 0 blanki gp gn outp outn vbhead vbpc vbtail vddblank vdd 0 pdctl
xref irefpin iref_a iref_b 0 0 vdd 0 bref
xpdb 0 0 blanki_b gp_b gn_b outp_b outn_b vbhead_b vbpc_b vbtail_b vddblank_b vdd 0 pdctl
xb inp_b inn_b outp_b outn_b blanki_b 0 iref_b vdd 0 gp_b gn_b vbhead_b vbpc_b vbtail_b vddblank_b lna_b

* channel B on at 20 dB with its own transducer at rest, pads and loads
c0b inp_b inn_b 470p
rmb inp_b m1b 200
lmb m1b m2b 127u
cmb m2b inn_b 49.7p
xpadpbh vdd inp_b 0 diodevdd_2kv
xpadpbl vdd inp_b 0 diodevss_2kv
xpadnbh vdd inn_b 0 diodevdd_2kv
xpadnbl vdd inn_b 0 diodevss_2kv
xclpb outp_b 0 cap_cmim w=36.51u l=36.51u
xclnb outn_b 0 cap_cmim w=36.51u l=36.51u

* hold switches, released at 1 us
vhold held 0 dc {0.7+held_high*(vdd-0.7)}
vctl ctl 0 pwl(0 {hold} 1u {hold} 1.1u 0)
shgp gp held ctl 0 swhold
shgn gn held ctl 0 swhold
shop outp held ctl 0 swhold
shon outn held ctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e14

* differential kicks into the gates, 5 uA for 2 us, during the ramp and after settling
ikick gp gn pwl(0 0 5u 0 5.01u {kick} 7u {kick} 7.01u 0 150u 0 150.01u {kick} 152u {kick} 152.01u 0)
.param kick=5u

* transducer source
vtx m3 inn dc 0

* a tighter charge tolerance: at tt the ramp start stopped with a timestep too small in a pad diode at 24.5 us
.options method=gear reltol=1e-4 chgtol=1e-16 klu
.control
set num_threads=1
save v(outp) v(outn) v(xcore.vtrip) v(vdd) v(grid)

* start 1: supply ramp from zero, reference 20 us late, kicked at 5 us and 150 us
* Steps of at most 0.1 us: the settling times are read against a 100 us row, and the solver's own error
* control takes the ramp and the kicks in finer steps.
tran 20n 300u 0 100n uic
let cmerr = abs((v(outp)+v(outn))/2-v(xcore.vtrip))
let err = max(cmerr, abs(v(outp)-v(outn)))
meas tran eramp find err at=149.9u
meas tran tlast when err=0.01 fall=last from=0 to=149.9u
meas tran ekick find err at=300u
meas tran tkick when err=0.01 fall=last from=150u to=300u
let t95 = 9.5e-6
let settle_ramp_us = 300
if eramp < 0.01
  let settle_ramp_us = (tlast-t95)*1e6
end
let kick_recover_us = 300
if ekick < 0.01
  let kick_recover_us = (tkick-150e-6)*1e6
end
let lna = v(vdd)*(v(grid)-v(vdd))
meas tran pavg avg lna from=130u to=150u
let power_mw = pavg*1e3
echo "settle_ramp_us = $&settle_ramp_us"
echo "kick_recover_us = $&kick_recover_us"

* starts 2 and 3: gates and outputs held at 0.7 V, then at the supply; 150 us records, half again the
* 100 us row, print their length when they have not settled
alterparam ramp=0
alterparam kick=0
alterparam iref_start=10u
alterparam hold=1
reset
tran 20n 150u 0 100n
let err = abs((v(outp)+v(outn))/2-v(xcore.vtrip))
meas tran efinal2 find err at=150u
meas tran tlast2 when err=0.01 fall=last
let settle_mid_us = 150
if efinal2 < 0.01
  let settle_mid_us = (tlast2-1.1e-6)*1e6
end
echo "settle_mid_us = $&settle_mid_us"

alterparam held_high=1
reset
tran 20n 150u 0 100n
let err = abs((v(outp)+v(outn))/2-v(xcore.vtrip))
meas tran efinal3 find err at=150u
meas tran tlast3 when err=0.01 fall=last
let settle_high_us = 150
if efinal3 < 0.01
  let settle_high_us = (tlast3-1.1e-6)*1e6
end
echo "settle_high_us = $&settle_high_us"

let ocm_settle_us = max(max(tran1.settle_ramp_us, tran1.kick_recover_us), max(tran2.settle_mid_us, settle_high_us))
echo "ocm_settle_us = $&ocm_settle_us"
if tran1.pavg > 0
  echo "power_mw = $&tran1.power_mw"
end
.endc
.end
