* titlna psrr: differential output from ripple on the shared supply grid
.include spice/pdctl.spice
.include spice/core.spice
.include spice/lna.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=1
.param tx_ac=1
iref vdd irefpin dc 10u
xlna inp inn outp outn blanki irefpin vdd 0 gp gn vbhead vbpc vbtail vddblank lna
* the channel's power-down block as in titlna, held up
xpdctl 0 0 blanki gp gn outp outn vbhead vbpc vbtail vddblank vdd 0 pdctl

* transducer source
vtx m3 inn dc 0 ac {tx_ac}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(vdd)

* output offset of this sample; the DC gain is unity, so it is also the input offset
op
let offset_mv = (v(outp)-v(outn))*1e3
echo "offset_mv = $&offset_mv"

* differential gain, then the neighbour's current into the grid; the sweeps hold 1 MHz
ac dec 10 10k 20Meg
write psrr_dm.raw v(outp) v(outn) v(inp) v(inn)
alterparam tx_ac=0
alterparam neigh_ac=1
reset
ac dec 10 10k 20Meg
write psrr_supply.raw v(outp) v(outn) v(vdd)
.endc
.end
