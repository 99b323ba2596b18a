* titlna supply_modes: supply current of the two-channel IP in each mode, from operating points
.include spice/bref.spice
.include spice/pdctl.spice
.include spice/lna.spice
.include spice/lna_b.spice
.include spice/titlna.spice
.include benches/top.inc
.param neigh_ac=0 rm_noisy=1
vsup sup 0 dc {vdd}
irs rdio 0 dc 10u

* both channels on, B at 20 dB, then each mode in turn
vaca m3_a inn_a dc 0
vacb m3_b inn_b dc 0
vpda ctl_pd_a 0 dc 0
vpdb ctl_pd_b 0 dc 0
vbla ctl_blank_a 0 dc 0
vblb ctl_blank_b 0 dc 0
vg32 ctl_g32 0 dc 0

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save i(vsup)

* supply current of the IP in each mode from operating points, the chip's reference included, less the neighbour's 1 mA
op
let i_on_ua = -i(vsup)*1e6-1e3
set i_on_ua = $&i_on_ua
alter vpdb dc=1
op
let i_a_ua = -i(vsup)*1e6-1e3
set i_a_ua = $&i_a_ua
alter vpda dc=1
alter vpdb dc=0
op
let i_b_ua = -i(vsup)*1e6-1e3
set i_b_ua = $&i_b_ua
alter vpdb dc=1
op
let i_down_ua = -i(vsup)*1e6-1e3
set i_down_ua = $&i_down_ua
alter vpda dc=0
alter vpdb dc=0
alter vg32 dc=1
op
let i_on32_ua = -i(vsup)*1e6-1e3
set i_on32_ua = $&i_on32_ua

echo "supply_on_ua = $i_on_ua"
echo "supply_on_32_ua = $i_on32_ua"
echo "supply_a_only_ua = $i_a_ua"
echo "supply_b_only_ua = $i_b_ua"
echo "supply_down_ua = $i_down_ua"
.endc
.end
