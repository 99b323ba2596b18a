* titlna echo: the largest stated burst at the pins for each transducer connection, then a small echo
.include spice/pdctl.spice
.include spice/core.spice
.include spice/lna.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=1
.param burst_amp=0 echo_amp=0 drive=0

* transducer connection: 0 floating in balance, 1 inn on the board's ground,
* 2 square driver on both pins (full bridge), 3 square driver on inp alone,
* 4 the bridge driver with blank held low, a sequencing slip of the chip's logic
.param connection=0
.param bridge={(connection==2)+(connection==4)}
.param driven={connection>=2 ? 1 : 0}
.param blanked={connection==4 ? 0 : 1}
iref vdd irefpin dc 10u
xlna inp inn outp outn blanki irefpin vdd 0 gp gn vbhead vbpc vbtail vddblank lna
* the channel's power-down block as in titlna, held up
xpdctl 0 blank blanki gp gn outp outn vbhead vbpc vbtail vddblank vdd 0 pdctl

* board ground of inn
rboard inn 0 {connection==1 ? 1 : 1e12}

* transducer source: a 2 MHz burst and, from its end to the end of the record, a small echo, with 0.25 us edges
vac m3 m4 dc 0 ac 1
btx m4 inn v = ((1-driven)*burst_amp*v(burst) + echo_amp*v(echo))*sin(2*pi*2e6*time)
vburst burst 0 pwl(0 0 0.25u 1 4.75u 1 5u 0)
vecho echo 0 pwl(0 0 5u 0 5.25u 1 30.75u 1 31u 0)

* transmit driver, 50 Ohm a side and 10 ns edges, ten periods, the last edge at 5 us
* The bridge's idle side and the single-ended driver's return both hold inn low through 50 Ohm.
* After the last edge both sides damp the transducer low through their 50 Ohm for 4.5 us, five
* ring-down constants of the arm with the damping across it, then the driver lets go.
.param drive_v=1.1
vsqp sqp 0 pulse(0 {drive_v} 0.25u 10n 10n 240n 500n 10)
vsqn sqn 0 pulse(0 {drive_v} 0.5u 10n 10n 240n 500n 9)
ven en 0 pwl(0 1 9.49u 1 9.5u 0)
bdrvp 0 inp i = driven*drive*v(en)*(v(sqp)-v(inp))/50
bdrvn 0 inn i = driven*drive*v(en)*(bridge*v(sqn)-v(inn))/50

* blank from the chip's logic, an output stage on the IP's supply with 5 ns edges and 200 Ohm:
* high from 0.2 us after the last edge until the damping ends, in every connection but the slip
vblank blankctl 0 pwl(0 0 5.2u 0 5.205u {blanked} 9.495u {blanked} 9.5u 0)
bblank blanksrc 0 v = v(vdd)*v(blankctl)
rblank blanksrc blank 200

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
set filetype=binary

* source amplitudes for 1.0 V peak differential at the pins in the burst and 2 mV in the echo,
* with the driver released
ac lin 1 2e6 2e6
let pins = mag(v(inp)-v(inn))
let ab = 1.0/pins
let ae = 2e-3/pins
set echo_source = $&ae
alterparam burst_amp = $&ab
alterparam drive = 1

* burst alone, then burst and echo; the difference is the echo through the recovering amplifier
save v(outp) v(outn) v(inp) v(inn) i(vpadp) i(vpadn)
reset
tran 5n 31u 0 5n
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let ipadp = i(vpadp)
let ipadn = i(vpadn)
write echo_burst.raw vod vid ipadp ipadn

* every node voltage, for the terminal pairs of every device (benches/echo_post.py)
save allv
alterparam echo_amp = $echo_source
reset
tran 5n 31u 0 5n
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
write echo.raw vod vid
write echo_nodes.raw allv
.endc
.end
