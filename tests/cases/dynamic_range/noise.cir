noise case for records/dynamic_range.py
* The tests run this deck in a folder of their own and read noise_ac.raw and noise_devices.raw,
* as the noise block run of the model bench leaves them. The pins sit at +1/3 and -1/3 of vtx,
* the amplifier has a differential gain of 10 from the pins, and only the two 10 kOhm output
* resistors are noisy: sqrt(2 * 4kTR) = 18.208 nV/rtHz at the output at 27 C, flat.

vtx m3 inn dc 0 ac 1
rs m3 inp 1k noisy=0
rl1 inp mid 1k noisy=0
rl2 mid inn 1k noisy=0
vmid mid 0 dc 0

eop xp 0 inp inn 5
eon xn 0 inp inn -5
rop xp outp 10k
ron xn outn 10k

.control
set num_threads=1
ac dec 10 100k 20Meg
write noise_ac.raw v(outp) v(outn) v(inp) v(inn)
noise v(outp,outn) vtx dec 10 100k 20Meg 1
setplot noise1
set filetype=ascii
write noise_devices.raw all
.endc
.end
