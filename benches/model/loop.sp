* titlna model block run: the OTA's gain A(s) and gate admittance, read inside the closed loop
.include spice/core.spice
.include spice/bias.spice
.include spice/fbnet.spice
.include spice/inbias.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=1
iref vdd irefpin dc 10u

* the lna's blocks, with a 0 V probe between the feedback network's gate side (fgp, fgn) and the core's gates
xcore gp gn outp outn outp outn vbhead vbpc vbtail vdd 0 core
xbias irefpin vbhead vbpc vbtail vdd 0 bias
xfbnet inp inn fgp fgn outp outn 0 vdd 0 fbnet
xinbias inp inn 0 inbias
vprp fgp gp dc 0
vprn fgn gn dc 0

* transducer source
vtx m3 inn dc 0 ac 1

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
ac dec 20 1k 500Meg
write loop.raw v(outp) v(outn) v(gp) v(gn) v(inp) v(inn) i(vprp) i(vprn)
.endc
.end
