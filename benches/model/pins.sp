* titlna model block run: the load that inbias and the pad diodes put on each pin
.include spice/inbias.spice

* one pin driven, the other held at 0 V; the pad diodes as in benches/fixture.inc
vsup vdd 0 dc {vdd}
xinbias inp inn 0 inbias
xpadh vdd inp 0 diodevdd_2kv
xpadl vdd inp 0 diodevss_2kv
vin inp 0 dc 0 ac 1
vinn inn 0 dc 0

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
ac dec 10 100k 20Meg
write pins.raw i(vin)
.endc
.end
