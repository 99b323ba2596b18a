* two-channel fixture: supply grid of a digital neighbour, a transducer, pads and loads on each channel,
* the chip's reference and the chip's logic; each bench drives m3_a and m3_b, irs and the ctl_ sources

* supply through package and a grid shared with the neighbour; each bench drives sup
rpkg sup pkg 0.2
lpkg pkg grid 2n
cdecap grid 0 100p
ineigh grid 0 dc 1m ac {neigh_ac}
rgrid grid vdd 1

* transducers, 2 MHz, Qm 8
c0a inp_a inn_a 470p
rma inp_a m1a 200 noisy={rm_noisy}
lma m1a m2a 127u
cma m2a m3_a 49.7p
c0b inp_b inn_b 470p
rmb inp_b m1b 200 noisy={rm_noisy}
lmb m1b m2b 127u
cmb m2b m3_b 49.7p

* pad protection of each pin
vpadpa inp_a padpa dc 0
vpadna inn_a padna dc 0
vpadpb inp_b padpb dc 0
vpadnb inn_b padnb dc 0
xpadpah vdd padpa 0 diodevdd_2kv
xpadpal vdd padpa 0 diodevss_2kv
xpadnah vdd padna 0 diodevdd_2kv
xpadnal vdd padna 0 diodevss_2kv
xpadpbh vdd padpb 0 diodevdd_2kv
xpadpbl vdd padpb 0 diodevss_2kv
xpadnbh vdd padnb 0 diodevdd_2kv
xpadnbl vdd padnb 0 diodevss_2kv

* ADC sampling loads, 2 pF cap_cmim each output
xclpa outp_a 0 cap_cmim w=36.51u l=36.51u
xclna outn_a 0 cap_cmim w=36.51u l=36.51u
xclpb outp_b 0 cap_cmim w=36.51u l=36.51u
xclnb outn_b 0 cap_cmim w=36.51u l=36.51u

* the chip's reference, a PMOS mirror on the IP's supply, so an open pin draws nothing from it
vrs rsup 0 dc {vdd}
xrd rdio rdio rsup rsup sg13_lv_pmos w=8u l=1u ng=1
xro irefpin rdio vdd vdd sg13_lv_pmos w=8u l=1u ng=1

* the chip's logic, output stages on the IP's supply with 200 Ohm
bpda pdsa 0 v = v(vdd)*v(ctl_pd_a)
rpda pdsa pd_a 200
bpdb pdsb 0 v = v(vdd)*v(ctl_pd_b)
rpdb pdsb pd_b 200
bbla blsa 0 v = v(vdd)*v(ctl_blank_a)
rbla blsa blank_a 200
bblb blsb 0 v = v(vdd)*v(ctl_blank_b)
rblb blsb blank_b 200
bg32 g32s 0 v = v(vdd)*v(ctl_g32)
rg32 g32s g32_b 200

xtop inp_a inn_a outp_a outn_a inp_b inn_b outp_b outn_b g32_b pd_a pd_b blank_a blank_b irefpin vdd 0 titlna
