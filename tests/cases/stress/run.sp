gate stress case for benches/echo_post.py
* The tests copy this folder, run ngspice -b run.sp in it and read echo_nodes.raw.
* The input swings 0.1 to 1.1 V. The worst pair is d-b of xdut.xstage.xmhi,
* from v(xdut.xstage.boost) = v(in) + 0.3 V to ground, 1.4 V at the input's peak.
.include mos.inc
.include cells.spice

vdd vdd 0 dc 1.2
vin in 0 sin(0.6 0.5 1meg)
xdut in out vdd 0 amp
rout out 0 1meg

.control
set num_threads=1
set filetype=binary
save allv
tran 10n 2u
write echo_nodes.raw allv
write partial.raw v(in) v(out)
.endc
.end
