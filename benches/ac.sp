* titlna ac: closed-loop gain and band edges
.include spice/pdctl.spice
.include spice/core.spice
.include spice/bias.spice
.include spice/fbnet.spice
.include spice/inbias.spice
.include spice/lna.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=1
iref vdd irefpin dc 10u
xlna inp inn outp outn blanki irefpin vdd 0 gp gn vbhead vbpc vbtail vddblank lna
* the channel's power-down block as in titlna, held up
xpdctl 0 0 blanki gp gn outp outn vbhead vbpc vbtail vddblank vdd 0 pdctl

* transducer source
vtx m3 inn dc 0 ac 1

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
ac dec 40 1k 200Meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
write ac.raw gain
meas ac g2m find gain at=2e6
let edge = g2m - 3
meas ac gband_min min gain from=0.5e6 to=5e6
meas ac gband_max max gain from=0.5e6 to=5e6
meas ac f_low when gain=edge rise=1
meas ac f_high when gain=edge fall=last
if g2m > 0
  if f_low > 0
    if f_high > 2e6
      echo "gain_2mhz_db = $&g2m"
      let f_high_mhz = f_high/1e6
      let f_low_khz = f_low/1e3
      echo "f_high_mhz = $&f_high_mhz"
      echo "f_low_khz = $&f_low_khz"
      echo "gain_band_min_db = $&gband_min"
      echo "gain_band_max_db = $&gband_max"
    end
  end
end
.endc
.end
