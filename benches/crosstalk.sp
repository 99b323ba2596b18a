* titlna crosstalk: channel B at rest and receiving while channel A takes the largest stated burst from a driver
.include spice/bref.spice
.include spice/pdctl.spice
.include spice/lna.spice
.include spice/lna_b.spice
.include spice/titlna.spice
.include benches/top.inc
.param neigh_ac=0 rm_noisy=1 g32=1
vsup sup 0 dc {vdd}
irs rdio 0 dc 10u

* channel A driven as in the echo bench (connection 2): a square bridge driver, 50 Ohm a side, ten periods
* to 5 us, then 4.5 us of damping with blank_a high from 5.2 us; channel B holds its pins at rest
vaca m3_a inn_a dc 0
vacb m3_b inn_b dc 0 ac 1
.param drive_v=1.1
vsqp sqp 0 pulse(0 {drive_v} 0.25u 10n 10n 240n 500n 10)
vsqn sqn 0 pulse(0 {drive_v} 0.5u 10n 10n 240n 500n 9)
ven en 0 pwl(0 1 9.49u 1 9.5u 0)
bdrvp 0 inp_a i = v(en)*(v(sqp)-v(inp_a))/50
bdrvn 0 inn_a i = v(en)*(v(sqn)-v(inn_a))/50
vpda ctl_pd_a 0 dc 0
vpdb ctl_pd_b 0 dc 0
vbla ctl_blank_a 0 pwl(0 0 5.2u 0 5.205u 1 9.495u 1 9.5u 0)
vblb ctl_blank_b 0 dc 0
vg32 ctl_g32 0 dc {g32}

.options method=gear reltol=1e-4 klu
.control
set num_threads=1

* channel B's gain from its pins at 2 MHz, with the driver idle
ac lin 1 2e6 2e6
let gain_b = mag((v(outp_b)-v(outn_b))/(v(inp_b)-v(inn_b)))
let gain_b_lin = gain_b
set gain_b_ac = $&gain_b_lin

save v(outp_b) v(outn_b) v(inp_a) v(inn_a)
tran 5n 25u 0 5n
let vodb = v(outp_b)-v(outn_b)
let vida = v(inp_a)-v(inn_a)
meas tran rest avg vodb from=0 to=0.25u
let moved = abs(vodb-rest)
meas tran peak max moved from=0.25u to=25u
meas tran burst max vida from=0.25u to=5u
let gain_b_lin = $gain_b_ac
if gain_b_lin > 1
  if burst > 0.9
    let crosstalk_uv = peak/gain_b_lin*1e6
    let gain_b_db = 20*log10(gain_b_lin)
    echo "crosstalk_uv = $&crosstalk_uv"
    echo "gain_b_db = $&gain_b_db"
    echo "burst_a_v = $&burst"
  end
end
.endc
.end
