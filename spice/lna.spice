* lna: one receive channel, its gates and bias lines brought out for the power-down around it
.subckt lna inp inn outp outn blank iref vdd vss gp gn vbhead vbpc vbtail

* core with the CMFB sense tied to the OTA outputs
xcore gp gn outp outn outp outn vbhead vbpc vbtail vdd vss core
xbias iref vbhead vbpc vbtail vdd vss bias
xfbnet inp inn gp gn outp outn blank vdd vss fbnet
xinbias inp inn vss inbias
.ends lna
