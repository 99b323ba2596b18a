* shared bench fixture: supply grid of a digital neighbour, transducer C0 and loads

* supply through package and a grid shared with the neighbour; each bench drives sup
rpkg sup pkg 0.2
lpkg pkg grid 2n
cdecap grid 0 100p
ineigh grid 0 dc 1m ac {neigh_ac}
rgrid grid vdd 1

* transducer static capacitance; each bench adds the motional arm and its source
c0 inp inn 470p

* ADC sampling load, 2 pF cap_cmim each output
xclp outp 0 cap_cmim w=36.51u l=36.51u
xcln outn 0 cap_cmim w=36.51u l=36.51u
