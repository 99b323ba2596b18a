* titlna model block run: 1 MHz tone at 400 and 800 mVpp differential output, for HD2 and HD3
.include spice/core.spice
.include spice/bias.spice
.include spice/fbnet.spice
.include spice/inbias.spice
.include spice/lna.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=1
iref vdd irefpin dc 10u
xlna inp inn outp outn irefpin vdd 0 lna

* transducer source, the tone
vtx m3 inn dc 0 ac 1 sin(0 10m 1e6)

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)

* source amplitude per volt of differential output peak at this corner
ac lin 1 1e6 1e6
let vpk_low = 0.2/mag(v(outp)-v(outn))
let vpk_high = 0.4/mag(v(outp)-v(outn))

* each record settles through the high-pass corner, then keeps eight periods
let vpk = vpk_low
alter @vtx[sin] = [ 0 $&vpk 1e6 ]
tran 2n 30u 21.5u
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
write hd_low.raw vod vid
let vpk = ac1.vpk_high
reset
alter @vtx[sin] = [ 0 $&vpk 1e6 ]
tran 2n 30u 21.5u
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
write hd_high.raw vod vid
.endc
.end
