* ota: inverter-based current-mirror OTA with cross-coupled gain boost
.subckt ota gp gn outp outn cmc cmn vbhead vbpc vdd vss

* head, 163 uA at tt, 99 uA at slow_cold and 240 to 277 uA at the hot corners from the bias block's leg that falls
* toward cold; gm/ID 20 at L 0.5 so vdsat stays near 0.1 V at slow_cold; 24 fingers of the bias diode
xmh head vbhead vdd vdd sg13_lv_pmos w=710.4u l=0.5u ng=24

* input PMOS, 82 uA each at tt, 139 uA at fast_hot, W/L 1280 in weak inversion, which keeps vsg low
* Twice the gate area of 384/0.3 um at the same W/L (L 0.43 um, on the drawing grid) halves its flicker, half its
* noise at 0.5 MHz and fast_hot; Cp rises from 5.1 to 8.4 pF there, which the doubled Cin takes, and three times
* the area gained nothing more (noise bench, schematic: noise_band 9.59, 9.07 and 9.02 nV/rtHz at fast_hot for
* 1, 2 and 3 times the area).
xmpp xp gp head head sg13_lv_pmos w=550.4u l=0.43u ng=32
xmpn xn gn head head sg13_lv_pmos w=550.4u l=0.43u ng=32

* input NMOS, 28 uA each at tt, gm/ID 8.5 at L 1 in 1.36 um fingers, twice the gate area of L 0.7 to halve the flicker at x
* The density of the L 0.7 design is kept, as it lifts vtrip at fast_hot; the output NMOS stays shorter (below).
xmnp xp gp vss vss sg13_lv_nmos w=5.44u l=1u ng=4
xmnn xn gn vss vss sg13_lv_nmos w=5.44u l=1u ng=4

* diode md, 28 uA each at tt, same fingers so node x rests at the gate voltage
xmdp xp xp vss vss sg13_lv_nmos w=5.44u l=1u ng=4
xmdn xn xn vss vss sg13_lv_nmos w=5.44u l=1u ng=4

* cross-coupled pair, 26 uA each at tt, r = 0.95 from 1.29 um fingers; the output conductances at x keep the net conductance positive
xmcp xp xn vss vss sg13_lv_nmos w=5.16u l=1u ng=4
xmcn xn xp vss vss sg13_lv_nmos w=5.16u l=1u ng=4

* output NMOS, W/L 0.75 of md at L 0.6, 15 uA at tt (7 to 31 uA over the corners); xn drives outp for negative
* feedback through Cf. At md's L 1 its vdsat left 39 mV over the negative peak at fast_hot; the shorter channel
* gives 54 mV there. Mirrors across lengths track poorly over the corners, and the sink takes up the spread.
xmop outp xn vss vss sg13_lv_nmos w=2.46u l=0.6u ng=3
xmon outn xp vss vss sg13_lv_nmos w=2.46u l=0.6u ng=3

* pull-up, 43 uA each (4 fingers of the cmc diode), gm/ID 10 at W/L 8; at L 0.71, twice the gate area of
* L 0.5, its flicker at 0.5 MHz falls by half. It carries the output NMOS and a resting sink current that the
* CMFB can take away when the output NMOS runs high at start-up.
xmup pcp cmc vdd vdd sg13_lv_pmos w=22.64u l=0.71u ng=4
xmun pcn cmc vdd vdd sg13_lv_pmos w=22.64u l=0.71u ng=4
* cascode, 24 um at L 0.3 near gm/ID 16, in its own n-well tied to its source
* On a driver edge Cf pulls the output up to 28 mV under vss at fast_hot, which put 1.348 V between the
* drain and a bulk at vdd; with the bulk at the source the drain-to-bulk stays under 1.3 V.
xmcap outp vbpc pcp pcp sg13_lv_pmos w=24u l=0.3u ng=2
xmcan outn vbpc pcn pcn sg13_lv_pmos w=24u l=0.3u ng=2

* sink, 27 uA each at rest (17 to 34 uA over the corners), W/L 12 at L 4
* Its density matches the slow CMFB mirror, so cmn rests near that mirror's gate and the CMFB offset stays near 1 mV.
xmsp outp cmn vss vss sg13_lv_nmos w=48u l=4u ng=4
xmsn outn cmn vss vss sg13_lv_nmos w=48u l=4u ng=4

.ends ota
