* titlna model block run: the load that inbias puts on each pin
.include spice/inbias.spice

* one pin driven, the other held at 0 V
xinbias inp inn 0 inbias
vin inp 0 dc 0 ac 1
vinn inn 0 dc 0

.options method=gear reltol=1e-4
.control
set num_threads=1
ac dec 10 100k 20Meg
write pins.raw i(vin)
.endc
.end
