* titlna noise: input-referred density at 2 MHz
.include spice/core.spice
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
ac lin 3 1.9e6 2.1e6
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
noise v(outp,outn) vtx lin 3 1.9e6 2.1e6
setplot noise1
let vn = onoise_spectrum/ac1.gain
let vn_2mhz_nv = vn[1]*1e9
let g2 = ac1.gain[1]
if g2 > 1
  echo "vn_2mhz_nv = $&vn_2mhz_nv"
end
.endc
.end
