* titlna delay: group delay of channel A against channel B at 2 MHz, both at 20 dB on the two-channel IP
.include spice/bref.spice
.include spice/pdctl.spice
.include spice/lna.spice
.include spice/lna_b.spice
.include spice/titlna.spice
.include benches/top.inc
* the transducers' Rm quiet: with them noisy the operating point at slow_cold failed gmin and source stepping
.param neigh_ac=0 rm_noisy=0
vsup sup 0 dc {vdd}
irs rdio 0 dc 10u

* both channels on and receiving, B at 20 dB
vaca m3_a inn_a dc 0 ac 1
vacb m3_b inn_b dc 0 ac 1
vpda ctl_pd_a 0 dc 0
vpdb ctl_pd_b 0 dc 0
vbla ctl_blank_a 0 dc 0
vblb ctl_blank_b 0 dc 0
vg32 ctl_g32 0 dc 0

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(outp_a) v(outn_a) v(inp_a) v(inn_a) v(outp_b) v(outn_b) v(inp_b) v(inn_b)

* phase slope over 2 MHz +- 10 kHz, pins to differential output of each channel
ac lin 3 1.99e6 2.01e6
let ha = (v(outp_a)-v(outn_a))/(v(inp_a)-v(inn_a))
let hb = (v(outp_b)-v(outn_b))/(v(inp_b)-v(inn_b))
let pa = unwrap(ph(ha))
let pb = unwrap(ph(hb))
let tau_a = -(pa[2]-pa[0])/(2*pi*2e4)
let tau_b = -(pb[2]-pb[0])/(2*pi*2e4)
let gain_a = db(ha[1])
let gain_b = db(hb[1])
set gain_a_db = $&gain_a
set gain_b_db = $&gain_b
set tau_a_s = $&tau_a
set tau_b_s = $&tau_b

if $gain_a_db > 0
  if $gain_b_db > 0
    let delay_a_ns = $tau_a_s*1e9
    let delay_b_ns = $tau_b_s*1e9
    let delay_ab_ps = ($tau_a_s - $tau_b_s)*1e12
    echo "delay_a_ns = $&delay_a_ns"
    echo "delay_b_ns = $&delay_b_ns"
    echo "delay_ab_ps = $&delay_ab_ps"
    echo "gain_a_db = $gain_a_db"
    echo "gain_b_db = $gain_b_db"
  end
end
.endc
.end
