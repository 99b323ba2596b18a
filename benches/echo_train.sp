* titlna echo train: ten transmit bursts at the largest stated amplitude over 1 ms, each with an echo of its own delay and size
.include spice/pdctl.spice
.include spice/core.spice
.include spice/lna.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=1
.param burst_amp=0 echo_amp=0
iref vdd irefpin dc 10u
xlna inp inn outp outn blanki irefpin vdd 0 gp gn vbhead vbpc vbtail vddblank lna
* the channel's power-down block as in titlna, held up
xpdctl 0 0 blanki gp gn outp outn vbhead vbpc vbtail vddblank vdd 0 pdctl

* transducer source, a 2 MHz carrier under two envelopes with 0.25 us edges
vac m3 m4 dc 0 ac 1
btx m4 inn v = (burst_amp*v(burst) + echo_amp*v(echo))*sin(2*pi*2e6*time)

* a burst every 100 us, 5 us long
vburst burst 0 pwl(
+ 0u 0 0.25u 1 4.75u 1 5u 0
+ 100u 0 100.25u 1 104.75u 1 105u 0
+ 200u 0 200.25u 1 204.75u 1 205u 0
+ 300u 0 300.25u 1 304.75u 1 305u 0
+ 400u 0 400.25u 1 404.75u 1 405u 0
+ 500u 0 500.25u 1 504.75u 1 505u 0
+ 600u 0 600.25u 1 604.75u 1 605u 0
+ 700u 0 700.25u 1 704.75u 1 705u 0
+ 800u 0 800.25u 1 804.75u 1 805u 0
+ 900u 0 900.25u 1 904.75u 1 905u 0 )

* echoes 20 to 30 us after each burst's end, 5 us long; the level is the echo at the pins in mV
vecho echo 0 pwl(
+ 25u 0 25.25u 2 29.75u 2 30u 0
+ 135u 0 135.25u 2 139.75u 2 140u 0
+ 230u 0 230.25u 1 234.75u 1 235u 0
+ 327u 0 327.25u 5 331.75u 5 332u 0
+ 433u 0 433.25u 0.5 437.75u 0.5 438u 0
+ 525u 0 525.25u 10 529.75u 10 530u 0
+ 629u 0 629.25u 2 633.75u 2 634u 0
+ 735u 0 735.25u 20 739.75u 20 740u 0
+ 831u 0 831.25u 0.2 835.75u 0.2 836u 0
+ 926u 0 926.25u 2 930.75u 2 931u 0 )

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(inp) v(inn)

* source amplitudes for 1.0 V peak differential at the pins in the bursts and 1 mV per unit of the echo level
ac lin 1 2e6 2e6
let pins = mag(v(inp)-v(inn))
let ab = 1.0/pins
let ae = 1e-3/pins
alterparam burst_amp = $&ab
alterparam echo_amp = $&ae
reset
tran 5n 1000u 0 5n

let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
write echo_train.raw vod vid

* each echo's gain by synchronous demodulation over six periods, from 1.5 us after its start
let wc = cos(2*pi*2e6*time)
let ws = sin(2*pi*2e6*time)
let oc = vod*wc
let os = vod*ws
let ic = vid*wc
let is = vid*ws
compose echo_start values 25u 135u 230u 327u 433u 525u 629u 735u 831u 926u
let n = 0
while n < length(echo_start)
  let t1 = echo_start[n] + 1.5u
  let t2 = t1 + 3u
  meas tran occ integ oc from=$&t1 to=$&t2
  meas tran oss integ os from=$&t1 to=$&t2
  meas tran icc integ ic from=$&t1 to=$&t2
  meas tran iss integ is from=$&t1 to=$&t2
  let gain_db = 20*log10(sqrt(occ^2+oss^2)/sqrt(icc^2+iss^2))
  let number = n + 1
  echo "echo_gain_db_$&number = $&gain_db"
  let n = n + 1
end

* first burst at the pins
meas tran burst_pin_v max vid from=0 to=5u
.endc
.end
