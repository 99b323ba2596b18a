* titlna noise: output noise density and gains, 2 kHz to 20 MHz, referred by benches/noise_post.py
.include spice/pdctl.spice
.include spice/core.spice
.include spice/lna.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=0
iref vdd irefpin dc 10u
xlna inp inn outp outn blanki irefpin vdd 0 gp gn vbhead vbpc vbtail vddblank lna
* the channel's power-down block as in titlna, held up
xpdctl 0 0 blanki gp gn outp outn vbhead vbpc vbtail vddblank vdd 0 pdctl

* transducer source; Rm is the transducer's own noise and stays quiet
vtx m3 inn dc 0 ac 1

* ngspice's default Sparse solver, since KLU gives wrong .noise results
.options method=gear reltol=1e-4
.control
set num_threads=1

* gains from the pins and from the transducer's source, then the output noise; both sweeps hold 2 MHz
ac dec 10 2k 20Meg
write noise_ac.raw v(outp) v(outn) v(inp) v(inn) v(m3)
noise v(outp,outn) vtx dec 10 2k 20Meg 1
setplot noise1
write noise.raw onoise_spectrum

* every noise source's share for the model, as text: the kit's devices repeat some source names
set filetype=ascii
write noise_devices.raw all
.endc
.end
