* pdctl: a channel's power-down, its gate hold, and the release reset through the blank switches
.subckt pdctl pd blank_in blank gp gn outp outn vbhead vbpc vbtail vddblank vdd vss

* logic rail vdl, one PMOS diode under vdd
* At 1.32 V any edge that overshoots vdd by a millivolt breaks the 1.32 V limit on device voltages, so every
* gate here runs from vdl, 0.1 to 0.3 V down. The bleed, a weak PMOS on vbtail, holds the diode on while the
* channel is up, and stops with the bias while it is down, so vdl costs no current then.
* The diode at 2/0.13 um sits 0.1 to 0.3 V under vdd at the bleed's fraction of a microampere.
xdl vdl vdl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xbl vss vbtail vdl vdl sg13_lv_pmos w=0.5u l=2u ng=1
xcdl vdl vss cap_cmim w=36u l=36u

* pd enters through 25 kOhm into 0.2 pF, as blank leaves: the pin sits at vdd, and its fast edge alone kicked
* pdb under vss through the first gate's gate-drain capacitance
xrpd pd pdf vss rppd w=0.5u l=47.5u
xcpd pdf vss cap_cmim w=11.5u l=11.5u

* pd buffer, minimum gates, which switch only with pd
xi1n pdb pdf vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi1p pdb pdf vdl vdl sg13_lv_pmos w=0.6u l=0.13u ng=1
xi2n pdi pdb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi2p pdi pdb vdl vdl sg13_lv_pmos w=1.2u l=0.13u ng=1

* drivers of the switches on vdd, with no other load and 0.4 pF each, so that no logic edge and no dip of
* vdl reaches a gate that faces vdd; cut rests low while up, so its PMOS well sits on vdd
xd1n pulls pdi vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xd1p pulls pdi vdl vdl sg13_lv_pmos w=0.6u l=0.13u ng=1
xd2n cut pdb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xd2p cut pdb vdl vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xcpl pulls vss cap_cmim w=16u l=16u
xccu cut vss cap_cmim w=16u l=16u

* bias legs to vdd while down; the channel's reference leg is opened in bref
* Small, so that up, with the gate at vdl, each leaks nanoamperes into lines of microamperes, and so that its
* channel charge at turn-off kicks the line little over vdd; 0.5 pF from each line to vdd takes the rest.
* The head's pull is wider: at fast_hot the Widlar leg leaks microamperes off vbhead, and a weak pull let it
* sag to 1.04 V, where the heads drew 77 uA (modes bench, both channels down).
xuh vbhead pulls vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xup vbpc pulls vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
xut vbtail pulls vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
xcuh vdd vbhead cap_cmim w=36u l=36u
xcup vdd vbpc cap_cmim w=18u l=18u
xcut vdd vbtail cap_cmim w=18u l=18u

* blank buffer supply, cut while down, since its bleed draws about 1 uA at tt
xvb vddblank cut vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* gate hold, two NMOS in series a side, 10 Ohm each at fast_hot with the gate at vdl
* While the channel is on, the middle node sits on the channel's own output, so the gate-side device keeps
* vds near zero and leaks picoamperes onto the gate, and the lower device's leakage comes from the output.
* The hold's gate stays under vdd, since a driver edge on a held pin pulls the gate net a little under vss.
xhp1 gp hold hmp vss sg13_lv_nmos w=80u l=0.13u ng=8
xhp2 hmp hold vss vss sg13_lv_nmos w=80u l=0.13u ng=8
xhn1 gn hold hmn vss sg13_lv_nmos w=80u l=0.13u ng=8
xhn2 hmn hold vss vss sg13_lv_nmos w=80u l=0.13u ng=8
xtp hmp tie outp vss sg13_lv_nmos w=2u l=0.13u ng=1
xtn hmn tie outn vss sg13_lv_nmos w=2u l=0.13u ng=1

* hold and tie drivers; the hold's PMOS at 8 um charges the four 80 um gates in a few ns
* The NMOS opens the hold slowly, so its channel charge leaves through the hold itself: at 2/0.13 um the fast
* opening kicked the middle nodes under vss, and the release reset passed the kick on to the outputs.
xhdn hold pdb vss vss sg13_lv_nmos w=0.3u l=2u ng=1
xhdp hold pdb vdl vdl sg13_lv_pmos w=8u l=0.13u ng=1
xtdn tied pdi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtdp tied pdi vdl vdl sg13_lv_pmos w=0.6u l=0.13u ng=1

* the ties close some 50 ns after the release reset, so that the charge the hold leaves on its middle nodes
* as it opens lands on the gates' 25 pF through the blank switches rather than on an output alone
xrtd tied tie vss rppd w=0.5u l=190u
xctd tie vss cap_cmim w=18u l=18u

* release timer: crel hangs from vdl, so it starts full at power-up and is refilled while down; once up, a
* bias-fed sink empties it and the reset holds until it crosses the trip. The sink is a fortieth of the tail
* reference, so the timer runs only once the channel's bias is alive, also with a late reference: about 6 us at tt
* by hand (3 pF, a trip near half of vdl, 0.25 uA).
* No node of the timer rests at vdd.
xtc tsrc vbtail vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1
* 1:1 NMOS mirror at L 2, so the sink holds its 0.25 uA over crel's whole swing
xtd tsrc tsrc vss vss sg13_lv_nmos w=0.5u l=2u ng=1
* 0.2 pF, since the fall of vbtail at wake-up kicks tsrc under vss through xtc before xtc conducts
xctc tsrc vss cap_cmim w=11.5u l=11.5u
xtm srel tsrc vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xtr srel pdb vdl vdl sg13_lv_pmos w=0.6u l=0.13u ng=1
xcrel vdl srel cap_cmim w=45u l=45u
xr1n done srel vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xr1p done srel vdl vdl sg13_lv_pmos w=0.3u l=1u ng=1

* reset while up and not done: NOR of pdi and done
xn1p rn1 done vdl vdl sg13_lv_pmos w=1.2u l=0.13u ng=1
xn2p release pdi rn1 vdl sg13_lv_pmos w=1.2u l=0.13u ng=1
xn1n release pdi vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xn2n release done vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* blank to the channel: the pin's blank or the release reset, never while down
* A blank switch on a held gate would see its gate at vdd over a gate net pulled under vss.
* The last stage drives blank through 25 kOhm into 0.2 pF, so blank reaches the switch buffer with edges of
* some nanoseconds, as from the chip's logic, and the kicks of the gates before it are filtered; a fast edge or
* a kick under vss there takes the buffer past the 1.32 V limit.
xo1p ro1 blank_in vdl vdl sg13_lv_pmos w=1.2u l=0.13u ng=1
xo2p blankn release ro1 vdl sg13_lv_pmos w=1.2u l=0.13u ng=1
xo1n blankn blank_in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xo2n blankn release vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xo3p ro3 pdi vdl vdl sg13_lv_pmos w=1.2u l=0.13u ng=1
xo4p blankd blankn ro3 vdl sg13_lv_pmos w=1.2u l=0.13u ng=1
xo3n blankd blankn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xo4n blankd pdi vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xrbo blankd blank vss rppd w=0.5u l=47.5u
xcbo blank vss cap_cmim w=11.5u l=11.5u
.ends pdctl
