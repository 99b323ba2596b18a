* titlna ac_top: gain, band edges and noise of each channel at 20 dB with the other channel present and on;
* the PSRR of each channel on the same circuit is the psrr_top bench
.include spice/bref.spice
.include spice/pdctl.spice
.include spice/lna.spice
.include spice/lna_b.spice
.include spice/titlna.spice
.include benches/top.inc
.param neigh_ac=0 rm_noisy=0 tx_ac=1
vsup sup 0 dc {vdd}
irs rdio 0 dc 10u

* both channels on, B at 20 dB; Rm is the transducer's own noise and stays quiet
vaca m3_a inn_a dc 0 ac {tx_ac}
vacb m3_b inn_b dc 0 ac {tx_ac}
vpda ctl_pd_a 0 dc 0
vpdb ctl_pd_b 0 dc 0
vbla ctl_blank_a 0 dc 0
vblb ctl_blank_b 0 dc 0
vg32 ctl_g32 0 dc 0

* KLU for the operating points and the sweep, ngspice's Sparse solver for .noise, where KLU gives wrong results
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(outp_a) v(outn_a) v(inp_a) v(inn_a) v(outp_b) v(outn_b) v(inp_b) v(inn_b) v(vdd)

* gains from the pins, both channels driven at once; each reads its own pins
ac dec 40 1k 200Meg
let gain_a = db((v(outp_a)-v(outn_a))/(v(inp_a)-v(inn_a)))
let gain_b = db((v(outp_b)-v(outn_b))/(v(inp_b)-v(inn_b)))
meas ac g2m_a find gain_a at=2e6
meas ac g2m_b find gain_b at=2e6
let edge_a = g2m_a - 3
let edge_b = g2m_b - 3
meas ac f_low_a when gain_a=edge_a rise=1
meas ac f_high_a when gain_a=edge_a fall=last
meas ac f_low_b when gain_b=edge_b rise=1
meas ac f_high_b when gain_b=edge_b fall=last

* output noise of each channel at 2 MHz, referred to its pins by its gain there
option sparse
save all
noise v(outp_a,outn_a) vaca lin 1 2e6 2e6
set out_a = $&onoise_spectrum
noise v(outp_b,outn_b) vacb lin 1 2e6 2e6
set out_b = $&onoise_spectrum
setplot ac1
let vn_a_nv = $out_a/10^(g2m_a/20)*1e9
let vn_b_nv = $out_b/10^(g2m_b/20)*1e9

if g2m_a > 0
  if g2m_b > 0
    if f_high_a > 2e6
      if f_high_b > 2e6
        let f_high_a_mhz = f_high_a/1e6
        let f_high_b_mhz = f_high_b/1e6
        let f_low_a_khz = f_low_a/1e3
        let f_low_b_khz = f_low_b/1e3
        echo "gain_2mhz_a_db = $&g2m_a"
        echo "gain_2mhz_b_db = $&g2m_b"
        echo "f_high_a_mhz = $&f_high_a_mhz"
        echo "f_high_b_mhz = $&f_high_b_mhz"
        echo "f_low_a_khz = $&f_low_a_khz"
        echo "f_low_b_khz = $&f_low_b_khz"
        echo "vn_2mhz_a_nv = $&vn_a_nv"
        echo "vn_2mhz_b_nv = $&vn_b_nv"
      end
    end
  end
end
.endc
.end
