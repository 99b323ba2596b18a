* ota: inverter-based current-mirror OTA with cross-coupled gain boost
.subckt ota gp gn outp outn cmc cmn vbhead vbpc vdd vss

* head, 240 uA, gm/ID 20 at L 0.5 so vdsat stays near 0.1 V at slow_cold; 24 fingers of the bias diode
xmh head vbhead vdd vdd sg13_lv_pmos w=710.4u l=0.5u ng=24

* input PMOS, 120 uA each, gm/ID 22 at L 0.3: weak inversion keeps vsg low, short L keeps Cgd small
xmpp xp gp head head sg13_lv_pmos w=384u l=0.3u ng=32
xmpn xn gn head head sg13_lv_pmos w=384u l=0.3u ng=32

* input NMOS, 41 uA each, gm/ID 11 at L 0.7 (2.125 um fingers)
xmnp xp gp vss vss sg13_lv_nmos w=8.5u l=0.7u ng=4
xmnn xn gn vss vss sg13_lv_nmos w=8.5u l=0.7u ng=4

* diode md, 40 uA each, same fingers so node x rests at the gate voltage
xmdp xp xp vss vss sg13_lv_nmos w=8.5u l=0.7u ng=4
xmdn xn xn vss vss sg13_lv_nmos w=8.5u l=0.7u ng=4

* cross-coupled pair, 38 uA each, r = 0.95; the output conductances at x keep the net conductance positive
xmcp xp xn vss vss sg13_lv_nmos w=8.06u l=0.7u ng=4
xmcn xn xp vss vss sg13_lv_nmos w=8.06u l=0.7u ng=4

* output NMOS, K = 0.75 mirror of md, 30 uA; xn drives outp for negative feedback through Cf
xmop outp xn vss vss sg13_lv_nmos w=6.375u l=0.7u ng=3
xmon outn xp vss vss sg13_lv_nmos w=6.375u l=0.7u ng=3

* pull-up, 44 uA each, gm/ID 10 at L 0.5 in the 4 um fingers of the cmc diode, cascode at L 0.3
xmup pcp cmc vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xmun pcn cmc vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xmcap outp vbpc pcp vdd sg13_lv_pmos w=20u l=0.3u ng=2
xmcan outn vbpc pcn vdd sg13_lv_pmos w=20u l=0.3u ng=2

* sink, 14 uA each at rest (9 uA at slow_cold), W/L 2 at L 4 so a high cmn sinks more than the largest pull-up
xmsp outp cmn vss vss sg13_lv_nmos w=8u l=4u ng=1
xmsn outn cmn vss vss sg13_lv_nmos w=8u l=4u ng=1

.ends ota
