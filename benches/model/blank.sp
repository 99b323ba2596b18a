* titlna model block run: the blank switch of one side, read between its gate and output nets
.include spice/pdctl.spice
.include spice/core.spice
.include spice/lna.spice
.include spice/fbnet.spice
vsup vdd 0 dc {vdd}

* the whole amplifier, pins held by inbias, for the gates' operating point
iref vdd irefpin dc 10u
xlna inp inn outp outn blanki irefpin vdd 0 gp gn vbhead vbpc vbtail vddblank lna
* the channel's power-down block as in titlna, held up
xpdctl 0 0 blanki gp gn outp outn vbhead vbpc vbtail vddblank vdd 0 pdctl

* a copy of the feedback network with its pins at 0 V, its gate and output nets held at that point
xfb fin fin fgp fgn fop fon fblank vdd 0 fbnet
vfin fin 0 dc 0
vfgp fgp 0 dc 0 ac 1
vfgn fgn 0 dc 0
vfop fop 0 dc 0
vfon fon 0 dc 0
vfbl fblank 0 dc 0

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
op
let vg = v(gp)
let vo = v(outp)
* the supply as a control variable, since the ac run makes a new plot whose v(vdd) is the small-signal 0
let vsupply = v(vdd)
set vhigh = $&vsupply
echo "gate_op_v = $&vg"
alter vfgp dc = $&vg
alter vfgn dc = $&vg
alter vfop dc = $&vo
alter vfon dc = $&vo

* the gate's admittance with blank low, then high; the difference is the switch
ac lin 3 1e6 3e6
write blank_low.raw i(vfgp)
alter vfbl dc = $vhigh
echo "blank_v = $vhigh"
ac lin 3 1e6 3e6
write blank_high.raw i(vfgp)
.endc
.end
