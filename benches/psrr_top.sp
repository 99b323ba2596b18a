* titlna psrr_top: each channel's PSRR at 1 MHz on the two-channel IP, both channels on, B at 20 dB
.include spice/bref.spice
.include spice/pdctl.spice
.include spice/lna.spice
.include spice/lna_b.spice
.include spice/titlna.spice
.include benches/top.inc
.param neigh_ac=0 rm_noisy=0 tx_ac=1
vsup sup 0 dc {vdd}
irs rdio 0 dc 10u
* the same circuit as the ac_top bench
vaca m3_a inn_a dc 0 ac {tx_ac}
vacb m3_b inn_b dc 0 ac {tx_ac}
vpda ctl_pd_a 0 dc 0
vpdb ctl_pd_b 0 dc 0
vbla ctl_blank_a 0 dc 0
vblb ctl_blank_b 0 dc 0
vg32 ctl_g32 0 dc 0

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(outp_a) v(outn_a) v(inp_a) v(inn_a) v(outp_b) v(outn_b) v(inp_b) v(inn_b) v(vdd)

* each channel's gain at 1 MHz from its pins, both channels driven at once
ac lin 1 1e6 1e6
let gain_a = db((v(outp_a)-v(outn_a))/(v(inp_a)-v(inn_a)))
let gain_b = db((v(outp_b)-v(outn_b))/(v(inp_b)-v(inn_b)))
set g1a = $&gain_a
set g1b = $&gain_b

* the neighbour's current into the grid, the transducers quiet; PSRR from each channel's gain at 1 MHz
alterparam tx_ac=0
alterparam neigh_ac=1
reset
ac lin 1 1e6 1e6
let psrr_a = $g1a+db(v(vdd))-db(v(outp_a)-v(outn_a))
let psrr_b = $g1b+db(v(vdd))-db(v(outp_b)-v(outn_b))
echo "psrr_1mhz_a_db = $&psrr_a"
echo "psrr_1mhz_b_db = $&psrr_b"
.endc
.end
