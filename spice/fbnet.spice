* fbnet: capacitive feedback of gain 10 with rhigh DC path
.subckt fbnet inp inn gp gn outp outn vss

* Cin, ten 1 pF units and a trim unit of about 0.46 pF each side
* The trim centres the gain, which the finite loop gain at 2 MHz holds 0.2 to 0.45 dB below the cap ratio.
xcip1 inp gp cap_cmim w=25.82u l=25.82u
xcip2 inp gp cap_cmim w=25.82u l=25.82u
xcip3 inp gp cap_cmim w=25.82u l=25.82u
xcip4 inp gp cap_cmim w=25.82u l=25.82u
xcip5 inp gp cap_cmim w=25.82u l=25.82u
xcip6 inp gp cap_cmim w=25.82u l=25.82u
xcip7 inp gp cap_cmim w=25.82u l=25.82u
xcip8 inp gp cap_cmim w=25.82u l=25.82u
xcip9 inp gp cap_cmim w=25.82u l=25.82u
xcip10 inp gp cap_cmim w=25.82u l=25.82u
xcip11 inp gp cap_cmim w=17.5u l=17.5u
xcin1 inn gn cap_cmim w=25.82u l=25.82u
xcin2 inn gn cap_cmim w=25.82u l=25.82u
xcin3 inn gn cap_cmim w=25.82u l=25.82u
xcin4 inn gn cap_cmim w=25.82u l=25.82u
xcin5 inn gn cap_cmim w=25.82u l=25.82u
xcin6 inn gn cap_cmim w=25.82u l=25.82u
xcin7 inn gn cap_cmim w=25.82u l=25.82u
xcin8 inn gn cap_cmim w=25.82u l=25.82u
xcin9 inn gn cap_cmim w=25.82u l=25.82u
xcin10 inn gn cap_cmim w=25.82u l=25.82u
xcin11 inn gn cap_cmim w=17.5u l=17.5u

* Cf, one unit each side
xcfp outp gp cap_cmim w=25.82u l=25.82u
xcfn outn gn cap_cmim w=25.82u l=25.82u

* Rf, 4.4 MOhm at tt for a 35 kHz corner with Cf, 22 to 77 kHz over the corners
* Its noise current sets much of the input noise at 0.5 MHz, so it is as long as slow_cold's 20 kHz floor allows.
xrfp outp gp vss rhigh w=0.5u l=1360u
xrfn outn gn vss rhigh w=0.5u l=1360u

* gate clamp, off while the loop holds gp and gn together
* A burst on one pin or from a driver couples about 0.8 V through Cin; the pair shares it with the other gate,
* so neither gate passes 1.32 V. At 5 um its channel at zero bias gives 13 % of the input noise power at 0.5 MHz
* and fast_hot, and 3 um lets the gates reach 1.32 V at slow_cold.
xkp gp gp gn vss sg13_lv_nmos w=5u l=0.13u ng=1
xkn gn gn gp vss sg13_lv_nmos w=5u l=0.13u ng=1

* feedback diodes across Rf, off at the signal swing
* After a driven burst the clamp leaves charge on the gates that Rf alone takes 40 us to return. These pull each
* gate back to its output within a few us. Long and narrow, so their leakage at fast_hot stays small (thd bench, fast_hot: -55.5 dBc, -66.0 without them).
xdp1 gp gp outp vss sg13_lv_nmos w=0.5u l=4u ng=1
xdp2 outp outp gp vss sg13_lv_nmos w=0.5u l=4u ng=1
xdn1 gn gn outn vss sg13_lv_nmos w=0.5u l=4u ng=1
xdn2 outn outn gn vss sg13_lv_nmos w=0.5u l=4u ng=1

* estimated wire loads
cwgp gp vss 10f
cwgn gn vss 10f
.ends fbnet
