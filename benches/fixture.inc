* shared bench fixture: supply grid of a digital neighbour, transducer and loads

* supply through package and a grid shared with the neighbour; each bench drives sup
rpkg sup pkg 0.2
lpkg pkg grid 2n
cdecap grid 0 100p
ineigh grid 0 dc 1m ac {neigh_ac}
rgrid grid vdd 1

* transducer, 2 MHz, Qm 8; each bench drives m3 against inn and sets rm_noisy
c0 inp inn 470p
rm inp m1 200 noisy={rm_noisy}
lm m1 m2 127u
cm m2 m3 49.7p

* pad protection of each pin, as on the chip; the 0 V sources read the pad current
vpadp inp padp dc 0
vpadn inn padn dc 0
xpadph vdd padp 0 diodevdd_2kv
xpadpl vdd padp 0 diodevss_2kv
xpadnh vdd padn 0 diodevdd_2kv
xpadnl vdd padn 0 diodevss_2kv

* ADC sampling load, 2 pF cap_cmim each output
xclp outp 0 cap_cmim w=36.51u l=36.51u
xcln outn 0 cap_cmim w=36.51u l=36.51u
