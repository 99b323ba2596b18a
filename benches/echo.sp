* titlna echo: transmit burst at the largest stated amplitude, then a small echo 20 us later
.include spice/core.spice
.include spice/lna.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=1
.param burst_amp=0 echo_amp=0
iref vdd irefpin dc 10u
xlna inp inn outp outn irefpin vdd 0 lna

* transducer source, a 2 MHz carrier under two envelopes with 0.25 us edges
vac m3 m4 dc 0 ac 1
btx m4 inn v = (burst_amp*v(burst) + echo_amp*v(echo))*sin(2*pi*2e6*time)
vburst burst 0 pwl(0 0 0.25u 1 4.75u 1 5u 0)
vecho echo 0 pwl(0 0 25u 0 25.25u 1 29.75u 1 30u 0)

.options method=gear reltol=1e-4
.control
set num_threads=1
set filetype=binary

* every node voltage, for the terminal pairs of every device (benches/echo_post.py)
save allv

* source amplitudes for 1.0 V peak differential at the pins in the burst and 2 mV in the echo
ac lin 1 2e6 2e6
let pins = mag(v(inp)-v(inn))
let ab = 1.0/pins
let ae = 2e-3/pins
alterparam burst_amp = $&ab
alterparam echo_amp = $&ae
reset
tran 5n 31u 0 5n

* echo gain by synchronous demodulation over six periods, which rejects the recovery tail
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let wc = cos(2*pi*2e6*time)
let ws = sin(2*pi*2e6*time)
let oc = vod*wc
let os = vod*ws
let ic = vid*wc
let is = vid*ws
meas tran occ integ oc from=26.5u to=29.5u
meas tran oss integ os from=26.5u to=29.5u
meas tran icc integ ic from=26.5u to=29.5u
meas tran iss integ is from=26.5u to=29.5u
let aout = sqrt(occ^2+oss^2)
let ain = sqrt(icc^2+iss^2)
let gain_db = 20*log10(aout/ain)
write echo.raw vod vid
write echo_nodes.raw allv

* burst at the pins
meas tran burst_pin_v max vid from=0 to=5u
if ain > 0
  echo "gain_db = $&gain_db"
end
.endc
.end
