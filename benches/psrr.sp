* titlna psrr: differential output from ripple on the shared supply grid
.include spice/pdctl.spice
.include spice/core.spice
.include spice/lna.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=1
.param tx_ac=1 sweep=0
.csparam sweep={sweep}
iref vdd irefpin dc 10u
xlna inp inn outp outn blanki irefpin vdd 0 gp gn vbhead vbpc vbtail vddblank lna
* the channel's power-down block as in titlna, held up
xpdctl 0 0 blanki gp gn outp outn vbhead vbpc vbtail vddblank vdd 0 pdctl

* transducer source
vtx m3 inn dc 0 ac {tx_ac}

* Some mismatch samples found no operating point from zero (sample 27 at slow_cold and fast_hot fell back
* to a transient op); starting the gates and outputs near the trip point lets them converge.
.nodeset v(gp)=0.4 v(gn)=0.4 v(outp)=0.4 v(outn)=0.4

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(vdd)

* output offset of this sample; the DC gain is unity, so it is also the input offset
op
let offset_mv = (v(outp)-v(outn))*1e3
echo "offset_mv = $&offset_mv"

* differential gain, then the neighbour's current into the grid, at 1 MHz and its neighbours;
* the model's supply fit asks for the whole sweep (sweep=1)
if sweep > 0
  ac dec 10 10k 20Meg
else
  ac lin 3 0.9e6 1.1e6
end
write psrr_dm.raw v(outp) v(outn) v(inp) v(inn)
alterparam tx_ac=0
alterparam neigh_ac=1
reset
if sweep > 0
  ac dec 10 10k 20Meg
else
  ac lin 3 0.9e6 1.1e6
end
write psrr_supply.raw v(outp) v(outn) v(vdd)
.endc
.end
