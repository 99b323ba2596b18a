* ota: inverter-based current-mirror OTA with cross-coupled gain boost
.subckt ota gp gn outp outn cmc cmn vbhead vbpc vdd vss

* head, 235 uA at tt, gm/ID 20 at L 0.5 so vdsat stays near 0.1 V at slow_cold; 24 fingers of the bias diode
xmh head vbhead vdd vdd sg13_lv_pmos w=710.4u l=0.5u ng=24

* input PMOS, 117 uA each at tt, gm/ID 22 at L 0.3: weak inversion keeps vsg low, short L keeps Cgd small
xmpp xp gp head head sg13_lv_pmos w=384u l=0.3u ng=32
xmpn xn gn head head sg13_lv_pmos w=384u l=0.3u ng=32

* input NMOS, 40 uA each, gm/ID 8.5 at L 1 in 1.36 um fingers, twice the gate area of L 0.7 to halve the flicker at x
* The density of the L 0.7 design is kept, as it lifts vtrip at fast_hot. The longer L raises the output's vdsat,
* so its margin at the negative peak fell from 52 to 39 mV there.
xmnp xp gp vss vss sg13_lv_nmos w=5.44u l=1u ng=4
xmnn xn gn vss vss sg13_lv_nmos w=5.44u l=1u ng=4

* diode md, 40 uA each, same fingers so node x rests at the gate voltage
xmdp xp xp vss vss sg13_lv_nmos w=5.44u l=1u ng=4
xmdn xn xn vss vss sg13_lv_nmos w=5.44u l=1u ng=4

* cross-coupled pair, 38 uA each, r = 0.95 from 1.29 um fingers; the output conductances at x keep the net conductance positive
xmcp xp xn vss vss sg13_lv_nmos w=5.16u l=1u ng=4
xmcn xn xp vss vss sg13_lv_nmos w=5.16u l=1u ng=4

* output NMOS, K = 0.75 mirror of md, 30 uA; xn drives outp for negative feedback through Cf
xmop outp xn vss vss sg13_lv_nmos w=4.08u l=1u ng=3
xmon outn xp vss vss sg13_lv_nmos w=4.08u l=1u ng=3

* pull-up, 54 uA each (5 fingers of the cmc diode), gm/ID 10 at L 0.5
* cascode, 24 um at L 0.3 near gm/ID 16, widened with the pull-up to hold its vsg and the pull-up's headroom
* The resting sink current is what the CMFB can take away when the output NMOS runs high at start-up.
xmup pcp cmc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5
xmun pcn cmc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5
xmcap outp vbpc pcp vdd sg13_lv_pmos w=24u l=0.3u ng=2
xmcan outn vbpc pcn vdd sg13_lv_pmos w=24u l=0.3u ng=2

* sink, 24 uA each at rest (16 to 30 uA over the corners), W/L 12 at L 4
* Its density matches the slow CMFB mirror, so cmn rests near that mirror's gate and the CMFB offset stays near 1 mV.
xmsp outp cmn vss vss sg13_lv_nmos w=48u l=4u ng=4
xmsn outn cmn vss vss sg13_lv_nmos w=48u l=4u ng=4

.ends ota
