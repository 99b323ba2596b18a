noise case for benches/noise_post.py
* The tests run this deck as run.sp (ngspice -b run.sp) and read noise_ac.raw and noise.raw.
* The divider gives v(inp) - v(inn) = 2/3 of vtx with the pins at +1/3 and -1/3,
* the amplifier a differential gain of 10. Only the two 10 kOhm output resistors are noisy,
* sqrt(2 * 4kTR) = 18.208 nV/rtHz at the output at 27 C, so 1.8208 nV/rtHz at the pins
* and 2.7312 nV/rtHz at the source.
* The noise is white and the gains flat, so from 0.5 to 5 MHz the pins see at most
* 1.8208 nV/rtHz and 1.8208 nV/rtHz * sqrt(4.5 MHz) = 3.8625 uVrms, and a 2 mV peak echo
* an SNR of 20 log10(1.4142 mV / 3.8625 uV) = 51.27 dB.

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
ac dec 10 100k 10Meg
write noise_ac.raw v(outp) v(outn) v(inp) v(inn) v(m3)
noise v(outp,outn) vtx dec 10 100k 10Meg
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
