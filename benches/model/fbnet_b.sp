* titlna model block run: Cin, Cf, Rf and the gate node's own capacitance of channel B's feedback network at 32 dB
.include spice/fbnet_b.spice
.param a_in=0 a_out=0 a_gate=0 vcm=0.42

* one half driven from each of its three nodes in turn, the other nodes held, the gates and outputs at a
* common mode near vtrip: the gain switches and the PMOS beside them conduct as they do in the amplifier,
* which they do not with every node at 0 V (the model's gain at 32 dB was 3.8 dB low at fast_hot)
vsup vdd 0 dc {vdd}
xfbnet inp inn gp gn outp outn 0 vdd vdd 0 fbnet_b
vin inp 0 dc 0 ac {a_in}
vout outp 0 dc {vcm} ac {a_out}
vgate gp 0 dc {vcm} ac {a_gate}
vinn inn 0 dc 0
voutn outn 0 dc {vcm}
vgaten gn 0 dc {vcm}

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
alterparam a_in=1
reset
ac lin 3 1e6 3e6
write fbnet_b_in.raw i(vgate)
alterparam a_in=0
alterparam a_out=1
reset
ac lin 3 1e6 3e6
write fbnet_b_out.raw i(vgate)
alterparam a_out=0
alterparam a_gate=1
reset
ac lin 3 1e6 3e6
write fbnet_b_gate.raw i(vgate)
.endc
.end
