* lna: one receive channel, its gates, bias lines and blank supply brought out for the power-down around it
.subckt lna inp inn outp outn blank iref vdd vss gp gn vbhead vbpc vbtail vddblank

* core with the CMFB sense tied to the OTA outputs
xcore gp gn outp outn outp outn vbhead vbpc vbtail vdd vss core
xbias iref vbhead vbpc vbtail vdd vss bias
* the blank buffer's supply apart, so that power-down can cut its bleed
xfbnet inp inn gp gn outp outn blank vddblank vss fbnet
xinbias inp inn vss inbias
.ends lna
