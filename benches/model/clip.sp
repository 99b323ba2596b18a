* titlna model block run: the differential output swing during the largest stated burst
.include spice/pdctl.spice
.include spice/core.spice
.include spice/lna.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=1
.param burst_amp=0
iref vdd irefpin dc 10u
xlna inp inn outp outn blanki irefpin vdd 0 gp gn vbhead vbpc vbtail vddblank lna
* the channel's power-down block as in titlna, held up
xpdctl 0 0 blanki gp gn outp outn vbhead vbpc vbtail vddblank vdd 0 pdctl

* transducer source, a 2 MHz carrier under the burst's envelope with 0.25 us edges
vac m3 m4 dc 0 ac 1
btx m4 inn v = burst_amp*v(burst)*sin(2*pi*2e6*time)
vburst burst 0 pwl(0 0 0.25u 1 4.75u 1 5u 0)

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(inp) v(inn) v(burst)

* source amplitude for 1.0 V peak differential at the pins
ac lin 1 2e6 2e6
let pins = mag(v(inp)-v(inn))
let ab = 1.0/pins
echo "pins_per_source_v = $&pins"
alterparam burst_amp = $&ab
reset
tran 5n 5u 0 5n
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
write clip.raw vod vid v(burst)
.endc
.end
