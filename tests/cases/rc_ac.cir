rc low-pass case for reading complex ac data
* The tests run this deck (ngspice -b rc_ac.cir) and read the rc_ac.raw that it writes.
* The pole is at 1 MHz, where v(out) is 1/sqrt(2) at -45 degrees.

vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 159.154943p

.control
set num_threads=1
set filetype=ascii
ac dec 10 1k 1g
write rc_ac.raw v(out)
.endc
.end
