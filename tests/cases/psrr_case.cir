psrr case for benches/psrr_post.py
* The tests run this deck as run.sp (ngspice -b run.sp) and read psrr_dm.raw and psrr_supply.raw.
* The differential gain is 10 and the supply reaches the outputs with 2e-3 and 1e-3,
* so the differential supply gain is 1e-3 and the PSRR 20 log10(10 / 1e-3) = 80 dB.
.param tx_ac=1 sup_ac=0

vsup vdd 0 dc 1.2 ac {sup_ac}
vip inp 0 dc 0 ac {0.5*tx_ac}
vin inn 0 dc 0 ac {0.5*tx_ac} 180

bop outp 0 v = 5*(v(inp)-v(inn)) + 2e-3*v(vdd)
bon outn 0 v = -5*(v(inp)-v(inn)) + 1e-3*v(vdd)
rlp outp 0 1k
rln outn 0 1k

.control
set num_threads=1
ac lin 3 0.9e6 1.1e6
write psrr_dm.raw v(outp) v(outn) v(inp) v(inn)
alterparam tx_ac=0
alterparam sup_ac=1
reset
ac lin 3 0.9e6 1.1e6
write psrr_supply.raw v(outp) v(outn) v(vdd)
.endc
.end
