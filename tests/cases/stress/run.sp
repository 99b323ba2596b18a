gate stress and echo case for benches/echo_post.py
* The tests copy this folder, run ngspice -b run.sp in it and read echo_burst.raw, echo.raw
* and echo_nodes.raw.
*
* Gate stress: the input swings 0.1 to 1.1 V. The worst pair is d-b of xdut.xstage.xmhi,
* from v(xdut.xstage.boost) = v(in) + 0.3 V to ground, 1.4 V at the input's peak.
*
* Echo: an ideal amplifier with a gain of 0.1 until 8.25 us and 10 afterwards, a 1 V burst
* at 2 MHz that ends at 5 us in both runs and a 2 mV echo in phase with it in the second.
* The settled gain reads 20 dB and the pins peak at 1.002 V during the burst. The last
* two-period window that still holds some of the low gain ends at 9.0 us, so recovery_us = 4.
*
* Baseline: the output carries an offset of 0 up to 20 us and -8 mV from 21 us, in both runs,
* so baseline_mv = 8. Pads: 1 kOhm from inp and 2 kOhm from inn to ground through the 0 V
* sources vpadp and vpadn, so pad_current_ma is the 0.5 V peak of inp over 1 kOhm in the burst-only run.
.include mos.inc
.include cells.spice

vdd vdd 0 dc 1.2
vin in 0 sin(0.6 0.5 1meg)
xdut in out vdd 0 amp
rout out 0 1meg

* ideal amplifier, differential
vburst burst 0 pwl(0 0 0.25u 1 4.75u 1 5u 0)
vecho echo 0 sin(0 0 2meg)
vgain gain 0 pwl(0 0.1 8.24u 0.1 8.26u 10)
binp inp 0 v = 0.5*(v(burst)*sin(2*pi*2e6*time) + v(echo))
binn inn 0 v = -v(inp)
vofs ofs 0 pwl(0 0 20u 0 21u -8m)
boutp outp 0 v = 0.5*(v(gain)*(v(inp)-v(inn)) + v(ofs))
boutn outn 0 v = -v(outp)
vpadp inp padp dc 0
vpadn inn padn dc 0
rpadp padp 0 1k
rpadn padn 0 2k

.control
set num_threads=1
set filetype=binary

* burst alone
save v(outp) v(outn) v(inp) v(inn) i(vpadp) i(vpadn)
tran 5n 31u 0 5n
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let ipadp = i(vpadp)
let ipadn = i(vpadn)
write echo_burst.raw vod vid ipadp ipadn

* burst and echo, with every node voltage
save allv
alter @vecho[sin] = [ 0 2m 2meg ]
tran 5n 31u 0 5n
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
write echo.raw vod vid
write echo_nodes.raw allv
write partial.raw v(in) v(out)
.endc
.end
