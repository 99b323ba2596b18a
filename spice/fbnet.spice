* fbnet: capacitive feedback of gain 10 with rhigh DC path
.subckt fbnet inp inn gp gn outp outn blank vdd vss

* Cin, twenty 1 pF units and two trim units of about 0.46 pF each side
* Every unit here and in Cf has its top plate, the first terminal, on the gate, so the bottom plate's parasitic
* to substrate sits on the pin or the output rather than on the virtual ground.
* Twice the plan's 10 pF with Cf doubled as well: Rf halves for the same high-pass corner, so Rf's and the clamp's
* input-referred noise fall, and the OTA's noise gain (Cin + Cf + Cp)/Cin falls with Cp held. The trim centres the
* gain, which the finite loop gain at 2 MHz holds 0.1 to 0.4 dB below the cap ratio.
xcip1 gp inp cap_cmim w=25.82u l=25.82u
xcip2 gp inp cap_cmim w=25.82u l=25.82u
xcip3 gp inp cap_cmim w=25.82u l=25.82u
xcip4 gp inp cap_cmim w=25.82u l=25.82u
xcip5 gp inp cap_cmim w=25.82u l=25.82u
xcip6 gp inp cap_cmim w=25.82u l=25.82u
xcip7 gp inp cap_cmim w=25.82u l=25.82u
xcip8 gp inp cap_cmim w=25.82u l=25.82u
xcip9 gp inp cap_cmim w=25.82u l=25.82u
xcip10 gp inp cap_cmim w=25.82u l=25.82u
xcip11 gp inp cap_cmim w=25.82u l=25.82u
xcip12 gp inp cap_cmim w=25.82u l=25.82u
xcip13 gp inp cap_cmim w=25.82u l=25.82u
xcip14 gp inp cap_cmim w=25.82u l=25.82u
xcip15 gp inp cap_cmim w=25.82u l=25.82u
xcip16 gp inp cap_cmim w=25.82u l=25.82u
xcip17 gp inp cap_cmim w=25.82u l=25.82u
xcip18 gp inp cap_cmim w=25.82u l=25.82u
xcip19 gp inp cap_cmim w=25.82u l=25.82u
xcip20 gp inp cap_cmim w=25.82u l=25.82u
xcip21 gp inp cap_cmim w=17.5u l=17.5u
xcip22 gp inp cap_cmim w=17.5u l=17.5u
xcin1 gn inn cap_cmim w=25.82u l=25.82u
xcin2 gn inn cap_cmim w=25.82u l=25.82u
xcin3 gn inn cap_cmim w=25.82u l=25.82u
xcin4 gn inn cap_cmim w=25.82u l=25.82u
xcin5 gn inn cap_cmim w=25.82u l=25.82u
xcin6 gn inn cap_cmim w=25.82u l=25.82u
xcin7 gn inn cap_cmim w=25.82u l=25.82u
xcin8 gn inn cap_cmim w=25.82u l=25.82u
xcin9 gn inn cap_cmim w=25.82u l=25.82u
xcin10 gn inn cap_cmim w=25.82u l=25.82u
xcin11 gn inn cap_cmim w=25.82u l=25.82u
xcin12 gn inn cap_cmim w=25.82u l=25.82u
xcin13 gn inn cap_cmim w=25.82u l=25.82u
xcin14 gn inn cap_cmim w=25.82u l=25.82u
xcin15 gn inn cap_cmim w=25.82u l=25.82u
xcin16 gn inn cap_cmim w=25.82u l=25.82u
xcin17 gn inn cap_cmim w=25.82u l=25.82u
xcin18 gn inn cap_cmim w=25.82u l=25.82u
xcin19 gn inn cap_cmim w=25.82u l=25.82u
xcin20 gn inn cap_cmim w=25.82u l=25.82u
xcin21 gn inn cap_cmim w=17.5u l=17.5u
xcin22 gn inn cap_cmim w=17.5u l=17.5u

* Cf, two units each side
xcfp1 gp outp cap_cmim w=25.82u l=25.82u
xcfp2 gp outp cap_cmim w=25.82u l=25.82u
xcfn1 gn outn cap_cmim w=25.82u l=25.82u
xcfn2 gn outn cap_cmim w=25.82u l=25.82u

* Rf, 2.2 MOhm at tt for a 35 kHz corner with the doubled Cf, 21.6 to 65 kHz over the corners (ac bench, schematic)
* Its noise current sets much of the input noise at 0.5 MHz, so it is as long as slow_cold's 20 kHz floor allows.
xrfp outp gp vss rhigh w=0.5u l=680u
xrfn outn gn vss rhigh w=0.5u l=680u

* gate clamp, off while the loop holds gp and gn together
* A burst on one pin or from a driver couples about 0.8 V through Cin; the pair shares it with the other gate.
* With one pin on the board's ground the pins' common mode lifts both gates as well, and with the doubled Cin
* a 5 um pair let gp reach 1.347 V at slow_hot, 10 um 1.317 V and 12 um 1.309 V (echo bench, schematic).
* Its channel at zero bias is a noise source between the gates: at 12 um the pair carries 17 % of the noise power at
* 0.5 MHz and fast_hot (noise bench, core extracted). Longer L leaks more at the hot corners, so L stays 0.13 um.
xkp gp gp gn vss sg13_lv_nmos w=12u l=0.13u ng=1
xkn gn gn gp vss sg13_lv_nmos w=12u l=0.13u ng=1

* blank switches, gate to output while blank is high, so Cf empties and the gates sit together
* 5/0.13 um reads 0.20 to 2.5 kOhm, the most at slow_cold, where the gate sees 1.08 V (model block run
* benches/model/blank.sp, make echo-records), so the 29 to 35 pF on each gate (Cin, Cf and the core's gate)
* settle within 6 to 88 ns, against 4.3 us of blank.
* At 10 um the source's jump at turn-on kicked rst over vdd at the fast corners; the kick grows with W squared.
* Off, the gate sits at 0 V under sources near vtrip; THD at fast_hot reads -69.1 dBc at 1 MHz and -69.2 dBc
* at 0.5 MHz with it (thd bench, core extracted).
xsp gp rst outp vss sg13_lv_nmos w=5u l=0.13u ng=1
xsn gn rst outn vss sg13_lv_nmos w=5u l=0.13u ng=1

* blank buffer, two inverters, so the switches see a clean edge however blank is driven
* The first is small, so blankb's edge into the second stays slow and kicks rst little through its Cgd.
xbn1 blankb blank vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbp1 blankb blank vddb vddb sg13_lv_pmos w=0.6u l=0.13u ng=1
* The second drives both switch gates, about 15 fF estimated from their gate area.
xbn2 rst blankb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbp2 rst blankb vddb vddb sg13_lv_pmos w=2u l=0.13u ng=1

* the buffer's supply vddb, 10 kOhm from vdd with a bleed, so every buffer node sits a few mV under vdd
* At 1.32 V an edge that overshoots vdd by 1 mV exceeds the gate_stress limit; the bleed, a long diode-connected
* NMOS of 1 to 2 uA at the fast corners and less when slow, drops 11 to 18 mV there (vddb in the echo bench at
* fast_hot and fast_cold), and 100 fF carry each edge's charge.
xrvb vdd vddb vss rppd w=0.5u l=19u
xdvb vddb vddb vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xcvb vddb vss cap_cmim w=8u l=8u
.ends fbnet
