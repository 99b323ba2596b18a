* fbnet_b: capacitive feedback of channel B, 20 dB with g32 low and 32 dB with g32 high
.subckt fbnet_b inp inn gp gn outp outn blank g32 vdd vss

* Cin, as in fbnet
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

* Cf fixed part, the whole Cf at 32 dB, one trim-size unit (about 0.46 pF, Cin/45)
* At 32 dB the loop gain at 2 MHz is only about 20 dB, so the gain fell 0.6 dB from 1 to 3 MHz (30.71 to 31.88 dB
* at slow_cold). A 25 kOhm rppd in series puts a zero near the closed-loop pole and flattens the band to 0.05 dB
* (ac_b, slow_cold, core extracted). It sits on the gate side, so at 20 dB a switch can short it.
xrzp gp cfp vss rppd w=0.5u l=50u
xrzn gn cfn vss rppd w=0.5u l=50u
xcfp cfp outp cap_cmim w=17.5u l=17.5u
xcfn cfn outn cap_cmim w=17.5u l=17.5u

* Cf switched part, with the fixed part fbnet's two units (2 pF) at 20 dB
xcsp csp outp cap_cmim w=32.05u l=32.05u
xcsn csn outn cap_cmim w=32.05u l=32.05u

* Cf switches, on at 20 dB, gate side only
* Their terminals rest at vtrip, so the resistance does not move with the signal. 100/0.13 um reads 0.34 kOhm at
* slow_cold (gate at vdds 1.07 V, vtrip 0.52 V, a two-device run at the corners) and 24 to 105 Ohm at the fast
* corners, a pole above 300 MHz with the 1.5 pF unit. The junctions add about 0.2 pF to Cp.
xwp gp g32n csp vss sg13_lv_nmos w=100u l=0.13u ng=10
xwn gn g32n csn vss sg13_lv_nmos w=100u l=0.13u ng=10
* PMOS beside each switch, body on the switched node
* With vdds at 0.72 V at fast_hot the NMOS opens once the gate net passes about 0.4 V in a burst, and the output
* then kicked the floating plate to 1.39 V (echo_b, fast_hot, connection 3, 20 dB). The PMOS conducts over the
* top of the swing instead. Its gate rests at vpg at 32 dB, under vdds, because a burst in connection 1 takes the
* gate nets to -0.31 V at 32 dB and a gate on vdds saw 1.35 V (echo_b, tt, 32 dB). The rail's first tap alone
* (0.455 V at fast_hot) left the PMOS 30 mV from vtrip, and its leak took bw_low_32 to 527 kHz (ac_b, fast_hot).
xwpp gp g32p csp csp sg13_lv_pmos w=20u l=0.13u ng=2
xwnp gn g32p csn csn sg13_lv_pmos w=20u l=0.13u ng=2

* shorts of the zero resistor at 20 dB, which alone cost 4 deg of pm_signal there
* 20/0.13 um reads 1.7 kOhm at slow_cold, a pole near 200 MHz with the fixed unit.
xzp gp g32n cfp vss sg13_lv_nmos w=20u l=0.13u ng=2
xzn gn g32n cfn vss sg13_lv_nmos w=20u l=0.13u ng=2
xzpp gp g32p cfp cfp sg13_lv_pmos w=5u l=0.13u ng=1
xznp gn g32p cfn cfn sg13_lv_pmos w=5u l=0.13u ng=1

* ties of the switched plate to its own output at 32 dB, so it never floats
* Only leakage needs carrying: 0.5/0.13 um reads 0.42 MOhm at slow_cold, 0.6 us with the unit.
xtp csp g32d outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtn csn g32d outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Rf, two halves of fbnet's length, 4.4 MOhm at 32 dB; the gate-side half is shorted at 20 dB
* High-pass corner 41 to 163 kHz at 32 dB and 22 to 57 kHz at 20 dB (ac_b, all corners, core extracted).
xrfp1 outp rmp vss rhigh w=0.5u l=680u
xrfp2 rmp gp vss rhigh w=0.5u l=680u
xrfn1 outn rmn vss rhigh w=0.5u l=680u
xrfn2 rmn gn vss rhigh w=0.5u l=680u
* 1/0.13 um, 0.15 MOhm at slow_cold, 7 % of the half it shorts
xhp gp g32n rmp vss sg13_lv_nmos w=1u l=0.13u ng=1
xhn gn g32n rmn vss sg13_lv_nmos w=1u l=0.13u ng=1

* gain inverter, g32 to g32b, and the second inverter, g32b to g32d, both on vdds
* Minimum devices: they switch only when the gain changes and drive gates alone.
xgainn g32b g32 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgainp g32b g32 vdds vdds sg13_lv_pmos w=0.6u l=0.13u ng=1
xdrvn g32d g32b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrvp g32d g32b vdds vdds sg13_lv_pmos w=0.6u l=0.13u ng=1
* NMOS switch gates, g32d to g32n
* The gain inverter drives nothing else, because at 32 dB blank's rising edge kicked the switch gates 40 mV under
* vss through the 100 um switches, and the gain inverter's NMOS, its gate on g32 at vdd, saw 1.36 V (echo_b,
* fast_hot, connection 3). This inverter's input sits on vdds.
xswn g32n g32d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xswp g32n g32d vdds vdds sg13_lv_pmos w=2u l=0.13u ng=1
* PMOS switch gates, high at vpg, halfway between vdds and the rail's first tap (0.59 to 0.9 V over the corners)
xpoln g32p g32n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpolp g32p g32n vpg vpg sg13_lv_pmos w=0.6u l=0.13u ng=1

* switch drive rail vdds, held under vdd at the fast corners
* A burst in connection 1 takes the gate nets to -0.20 V at fast_cold and -0.15 V at tt (echo, channel A), so a
* switch gate at vdd would see up to 1.52 V. The three diode-connected NMOS, in weak inversion (gm/ID near 25)
* at 1 to 8 uA, clamp vdds at 1.00 V at tt, 1.05 V at fast_cold and 0.72 V at fast_hot, and leave slow_cold 6 mV
* under its 1.08 V, where the switches need every millivolt. The unit cap holds the rail while the switch
* gates couple the burst.
xrvs vdd vdds vss rppd w=0.5u l=160u
xdvs1 vdds vdds dvs1 vss sg13_lv_nmos w=16u l=0.13u ng=1
xdvs2 dvs1 dvs1 dvs2 vss sg13_lv_nmos w=16u l=0.13u ng=1
xdvs3 dvs2 dvs2 vss vss sg13_lv_nmos w=16u l=0.13u ng=1
xcvs vdds vss cap_cmim w=25.82u l=25.82u
xrpg1 vdds vpg vss rhigh w=0.5u l=100u
xrpg2 vpg dvs1 vss rhigh w=0.5u l=100u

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
.ends fbnet_b
