* titlna modes: power-up, power-down of both channels, wake-up and a gain switch of channel B while it receives
.include spice/bref.spice
.include spice/pdctl.spice
.include spice/lna.spice
.include spice/lna_b.spice
.include spice/titlna.spice
.include benches/top.inc
.param neigh_ac=0 rm_noisy=1 amp_a=0 amp_b=0
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})

* the chip's reference 20 us late, as in the startup bench
irs rdio 0 dc 10u pwl(0 0 20u 0 20.1u 10u)

* both channels down from 100 to 130 us; channel B to 20 dB at 160 us and back to 32 dB at 190 us
vpda ctl_pd_a 0 pwl(0 0 100u 0 100.005u 1 130u 1 130.005u 0)
vpdb ctl_pd_b 0 pwl(0 0 100u 0 100.005u 1 130u 1 130.005u 0)
vbla ctl_blank_a 0 dc 0
vblb ctl_blank_b 0 dc 0
vg32 ctl_g32 0 pwl(0 1 160u 1 160.005u 0 190u 0 190.005u 1)

* a 2 mV tone at the pins of both channels from 80 us on
vaca m3_a m4a dc 0 ac 1
vacb m3_b m4b dc 0 ac 1
btxa m4a inn_a v = amp_a*v(tone)*sin(2*pi*2e6*time)
btxb m4b inn_b v = amp_b*v(tone)*sin(2*pi*2e6*time)
vtone tone 0 pwl(0 0 80u 0 80.25u 1)

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
set filetype=binary

* source amplitudes for 2 mV peak differential at each channel's pins
op
ac lin 1 2e6 2e6
let pa = 2e-3/mag(v(inp_a)-v(inn_a))
let pb = 2e-3/mag(v(inp_b)-v(inn_b))
alterparam amp_a = $&pa
alterparam amp_b = $&pb
reset

save v(outp_a) v(outn_a) v(inp_a) v(inn_a) v(outp_b) v(outn_b) v(inp_b) v(inn_b) v(vdd) v(grid) v(xtop.xa.xcore.vtrip) v(xtop.xb.xcore.vtrip)
* steps of at most 20 ns hold 25 points a period of the tone, for gains read over two periods
tran 20n 220u 0 20n uic
let voda = v(outp_a)-v(outn_a)
let vida = v(inp_a)-v(inn_a)
let vodb = v(outp_b)-v(outn_b)
let vidb = v(inp_b)-v(inn_b)
let cma = (v(outp_a)+v(outn_a))/2-v(xtop.xa.xcore.vtrip)
let cmb = (v(outp_b)+v(outn_b))/2-v(xtop.xb.xcore.vtrip)
let isup = v(grid)-v(vdd)
let psup = v(vdd)*(v(grid)-v(vdd))
write modes.raw voda vida vodb vidb cma cmb isup psup
.endc
.end
