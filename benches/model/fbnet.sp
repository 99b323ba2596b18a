* titlna model block run: Cin, Cf, Rf and the gate node's own capacitance of the feedback network
.include spice/fbnet.spice
.param a_in=0 a_out=0 a_gate=0

* one half driven from each of its three nodes in turn, the other nodes held at 0 V
vsup vdd 0 dc {vdd}
xfbnet inp inn gp gn outp outn 0 vdd 0 fbnet
vin inp 0 dc 0 ac {a_in}
vout outp 0 dc 0 ac {a_out}
vgate gp 0 dc 0 ac {a_gate}
vinn inn 0 dc 0
voutn outn 0 dc 0
vgaten gn 0 dc 0

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
alterparam a_in=1
reset
ac lin 3 1e6 3e6
write fbnet_in.raw i(vgate)
alterparam a_in=0
alterparam a_out=1
reset
ac lin 3 1e6 3e6
write fbnet_out.raw i(vgate)
alterparam a_out=0
alterparam a_gate=1
reset
ac lin 3 1e6 3e6
write fbnet_gate.raw i(vgate)
.endc
.end
