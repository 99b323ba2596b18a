* titlna wake: both channels waking at once from the operating point of a long power-down, channel B at 32 dB,
* a 2 mV tone on each channel's pins throughout, the chip's reference a PMOS mirror on the IP's supply
.include spice/bref.spice
.include spice/pdctl.spice
.include spice/lna.spice
.include spice/lna_b.spice
.include spice/titlna.spice
.include benches/top.inc
.param neigh_ac=0 rm_noisy=1 amp_a=0 amp_b=0
vsup sup 0 dc {vdd}
irs rdio 0 dc 10u

* the chip's logic: the dc values, both channels up, set the operating point of the calibration; the
* transient starts from the pwl's values at 0, both channels down, so its operating point is the power-down's
vpda ctl_pd_a 0 dc 0 pwl(0 1 2u 1 2.005u 0)
vpdb ctl_pd_b 0 dc 0 pwl(0 1 2u 1 2.005u 0)
vbla ctl_blank_a 0 dc 0
vblb ctl_blank_b 0 dc 0
vg32 ctl_g32 0 dc 1

* a 2 mV tone at the pins of both channels
vaca m3_a m4a dc 0 ac 1
vacb m3_b m4b dc 0 ac 1
btxa m4a inn_a v = amp_a*sin(2*pi*2e6*time)
btxb m4b inn_b v = amp_b*sin(2*pi*2e6*time)

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
set filetype=binary

* source amplitudes for 2 mV peak differential at each channel's pins, both channels up
op
ac lin 1 2e6 2e6
let pa = 2e-3/mag(v(inp_a)-v(inn_a))
let pb = 2e-3/mag(v(inp_b)-v(inn_b))
alterparam amp_a = $&pa
alterparam amp_b = $&pb
reset

* pd falls at 2 us; the last 4 us before 38 us give the settled gain
save allv
tran 5n 38u 0 5n
let voda = v(outp_a)-v(outn_a)
let vida = v(inp_a)-v(inn_a)
let vodb = v(outp_b)-v(outn_b)
let vidb = v(inp_b)-v(inn_b)
write wake.raw voda vida vodb vidb
write wake_nodes.raw allv
.endc
.end
