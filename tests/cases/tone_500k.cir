second tone test case for thd_post.py, the 0.5 MHz record of the thd bench
* The tests run this deck (ngspice -b tone_500k.cir) and read the thd_500k.raw that it writes.
* The source chain carries a 1 V tone at 0.5 MHz with its 2nd and 3rd harmonics
* at -55 dBc and -70 dBc. The divider halves it, so vod is a 0.5 V peak tone.

vcm outn 0 dc 0.6
vf a outn sin(0 1 0.5meg)
vh2 b a sin(0 1.77827941e-3 1meg)
vh3 top b sin(0 3.16227766e-4 1.5meg)
rtop top outp 1k
rbot outp outn 1k

.control
set num_threads=1
tran 10n 10u 0 10n
let vod = v(outp) - v(outn)
write thd_500k.raw time v(outp) v(outn) vod
.endc
.end
