* bref: the shared 10 uA reference with a current leg for each channel, off when both channels sleep
.subckt bref iref iref_a iref_b pd_a pd_b vdd vss

* logic rail vdl, one PMOS diode under vdd, as in pdctl; its bleed runs from pref while the reference is on
xdl vdl vdl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xbl vss pref vdl vdl sg13_lv_pmos w=0.5u l=2u ng=1
xcdl vdl vss cap_cmim w=20u l=20u

* each pd enters through 25 kOhm into 0.2 pF, as in pdctl: a pin at vdd with a fast edge kicks the gates' outputs
* past the rails
xrpa pd_a pdfa vss rppd w=0.5u l=47.5u
xcpa pdfa vss cap_cmim w=11.5u l=11.5u
xrpb pd_b pdfb vss rppd w=0.5u l=47.5u
xcpb pdfb vss cap_cmim w=11.5u l=11.5u

* reference on while either channel is on, minimum gates, which switch only with pd
xnd1 refon pdfa vdl vdl sg13_lv_pmos w=0.6u l=0.13u ng=1
xnd2 refon pdfb vdl vdl sg13_lv_pmos w=0.6u l=0.13u ng=1
xnd3 refon pdfa nds vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnd4 nds pdfb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xiv1 refoff refon vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xiv2 refoff refon vdl vdl sg13_lv_pmos w=0.6u l=0.13u ng=1
* 0.4 pF holds refoff as the open pin falls from the rail at wake-up: the pin switch's gate-drain capacitance
* kicks refoff under vss
xcoff refoff vss cap_cmim w=16u l=16u

* pin switch; a PMOS, since the pin sits a diode over vss and an NMOS there would have no drive at slow_cold
* With both channels down it opens, and the chip's reference sees an open pin rather than a load.
xsw iref refoff nin vdd sg13_lv_pmos w=4u l=0.13u ng=1

* reference stack, as in each channel's bias: the long lower device in triode under the cascode
xmr0 sr nin vss vss sg13_lv_nmos w=2u l=4u ng=1
xmrc nin nin sr vss sg13_lv_nmos w=4u l=0.5u ng=1
xoff nin refoff vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* 10 uA into the PMOS diode, then one PMOS leg a channel; the NMOS leg is a copy of the reference stack
xm0 sm nin vss vss sg13_lv_nmos w=2u l=4u ng=1
xmc pref nin sm vss sg13_lv_nmos w=4u l=0.5u ng=1
* L 2 for output resistance; gm/ID near 20 keeps vsd - vdsat over 100 mV with the channel's diode at 0.8 V
xpd pref pref vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xpu pref refon vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1

* channel legs, each opened by its own pd; the switches at 4/0.13 um drop a few mV at 10 uA
xpa la pref vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xsa iref_a pdfa la vdd sg13_lv_pmos w=4u l=0.13u ng=1
xpb lb pref vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xsb iref_b pdfb lb vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends bref
