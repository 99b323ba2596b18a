tone test case for the raw reader and the distortion measurement
* The tests run this deck (ngspice -b tone.cir) and read the tone.raw that it writes.
* The source chain carries a 2 V tone at 1 MHz with its 2nd and 3rd harmonics
* at -50 dBc and -60 dBc. The divider halves it, so vod is a 1 V peak tone.

vcm outn 0 dc 0.6
vf a outn sin(0 2 1meg)
vh2 b a sin(0 6.32455532e-3 2meg)
vh3 top b sin(0 2e-3 3meg)
rtop top outp 1k
rbot outp outn 1k

.control
set num_threads=1
tran 10n 5u 0 10n
let vod = v(outp) - v(outn)
write tone.raw time v(outp) v(outn) vod
.endc
.end
