* titlna echo_top: channel B's echo while channel A powers down and up, and a burst on B's pins while B is down
.include spice/bref.spice
.include spice/pdctl.spice
.include spice/lna.spice
.include spice/lna_b.spice
.include spice/titlna.spice
.include benches/top.inc
.param neigh_ac=0 rm_noisy=1 g32=1 echo_amp=0 drive=0
* case 1: B receives an echo while pd_a rises at 8 us and falls at 20 us
* case 2: a square bridge driver on B's pins to 5 us, damping to 9.5 us, while pd_b is high until 10 us
.param case=1
vsup sup 0 dc {vdd}
irs rdio 0 dc 10u

* echo from 5 us to the end of the record, 0.25 us edges, into B's transducer
vaca m3_a inn_a dc 0
vacb m3_b m4b dc 0 ac 1
btxb m4b inn_b v = echo_amp*v(echo)*sin(2*pi*2e6*time)
vecho echo 0 pwl(0 0 5u 0 5.25u 1 40.75u 1 41u 0)

* transmit driver on B's pins, as in the echo bench
.param drive_v=1.1
vsqp sqp 0 pulse(0 {drive_v} 0.25u 10n 10n 240n 500n 10)
vsqn sqn 0 pulse(0 {drive_v} 0.5u 10n 10n 240n 500n 9)
ven en 0 pwl(0 1 9.49u 1 9.5u 0)
bdrvp 0 inp_b i = (case==2)*drive*v(en)*(v(sqp)-v(inp_b))/50
bdrvn 0 inn_b i = (case==2)*drive*v(en)*(v(sqn)-v(inn_b))/50

* the chip's logic; the dc values, both channels up, set the operating point of the calibration
vpda ctl_pd_a 0 dc 0 pwl(0 0 8u 0 8.005u {case==1} 20u {case==1} 20.005u 0)
vpdb ctl_pd_b 0 dc 0 pwl(0 {case==2} 10u {case==2} 10.005u 0)
vbla ctl_blank_a 0 dc 0
vblb ctl_blank_b 0 dc 0
vg32 ctl_g32 0 dc {g32}

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
set filetype=binary

* source amplitude for a 2 mV echo at B's pins
ac lin 1 2e6 2e6
let ae = 2e-3/mag(v(inp_b)-v(inn_b))
set echo_source = $&ae
alterparam drive = 1

* burst alone, then burst and echo; the difference is the echo through channel B
save v(outp_b) v(outn_b) v(inp_b) v(inn_b) i(vpadpb) i(vpadnb)
reset
tran 5n 41u 0 5n
let vod = v(outp_b)-v(outn_b)
let vid = v(inp_b)-v(inn_b)
let ipadp = i(vpadpb)
let ipadn = i(vpadnb)
write echo_burst.raw vod vid ipadp ipadn
save allv
alterparam echo_amp = $echo_source
reset
tran 5n 41u 0 5n
let vod = v(outp_b)-v(outn_b)
let vid = v(inp_b)-v(inn_b)
write echo.raw vod vid
write echo_nodes.raw allv
.endc
.end
