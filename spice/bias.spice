* bias: self-cascoded NMOS mirrors from the 10 uA reference, and a head leg whose current falls toward cold
.subckt bias iref vbhead vbpc vbtail vdd vss

* reference stack; the long lower device runs in triode and holds the cascode in saturation
xmr0 sr iref vss vss sg13_lv_nmos w=2u l=4u ng=1
xmrc iref iref sr vss sg13_lv_nmos w=4u l=0.5u ng=1

* head reference, one finger of the head, from a Widlar leg in weak inversion: its current is n Ut ln(K I1 / I2) / R,
* nearly proportional to absolute temperature, so the head keeps its current at the hot corners, where the noise
* at 0.5 MHz is set, and gives it up at -40 C, where the input PMOS's vsg leaves the head too little headroom.
* About 6.8 uA at tt, 4.1 uA at slow_cold and 10 to 11.5 uA at the hot corners: the head's current over its
* 24 fingers (op bench, schematic: head 163, 99 and 240 to 277 uA).
* I1, 2.5 uA, is one finger of the tail reference, so the leg follows iref.
xpw va vbtail vdd vdd sg13_lv_pmos w=15u l=0.5u ng=1
* Ma at 0.45 uA/um, gm/ID near 22 at L 1; Mb 40 times wider runs deep in weak inversion
xmwa va va vss vss sg13_lv_nmos w=5.5u l=1u ng=1
xmwb vbhead va sw vss sg13_lv_nmos w=220u l=1u ng=22
* R, about 14 kOhm from the sheet resistances: rppd with a part of rhigh, whose -2300 ppm/K steepens the fall toward cold
* rppd alone (l 28 um) gave the head 124 uA at slow_cold, 180 uA at tt and 221 to 254 uA at the hot corners; this
* mix gives 99, 163 and 240 to 277 uA, and rhigh's wcs corner at slow_cold lowers the cold current further.
xrw1 sw sw2 vss rppd w=0.5u l=12u
xrw2 sw2 vss vss rhigh w=0.5u l=3u
xph vbhead vbhead vdd vdd sg13_lv_pmos w=29.6u l=0.5u ng=1

* tail reference, 10 uA, a third of the CMFB tail; one more finger of it feeds the head leg
xm20 s2 iref vss vss sg13_lv_nmos w=2u l=4u ng=1
xm2c vbtail iref s2 vss sg13_lv_nmos w=4u l=0.5u ng=1
xpt vbtail vbtail vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4

* cascode gate, 10 uA through a long diode at W/L 1.5, which splits the headroom between pull-up and cascode;
* with the cascode's bulk at its source its vsg is lower, and W/L 1 left it 4 mV over vdsat at slow_hot
xm30 s3 iref vss vss sg13_lv_nmos w=2u l=4u ng=1
xm3c vbpc iref s3 vss sg13_lv_nmos w=4u l=0.5u ng=1
xpc vbpc vbpc vdd vdd sg13_lv_pmos w=3u l=2u ng=1
.ends bias
