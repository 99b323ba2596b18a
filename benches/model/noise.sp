* titlna model block run: output noise density with each device's share, 1 kHz to 20 MHz
.include spice/core.spice
.include spice/bias.spice
.include spice/fbnet.spice
.include spice/inbias.spice
.include spice/lna.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=0
iref vdd irefpin dc 10u
xlna inp inn outp outn irefpin vdd 0 lna

* transducer source; Rm is the transducer's own noise and stays quiet
vtx m3 inn dc 0 ac 1

.options method=gear reltol=1e-4
.control
set num_threads=1
ac dec 10 1k 20Meg
write noise_ac.raw v(outp) v(outn) v(inp) v(inn)

* every noise source's output density, as text: the kit's devices repeat some source names
noise v(outp,outn) vtx dec 10 1k 20Meg 1
setplot noise1
set filetype=ascii
write noise_devices.raw all
.endc
.end
