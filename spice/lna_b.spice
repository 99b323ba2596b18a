* lna_b: receive channel B, 20 or 32 dB
.subckt lna_b inp inn outp outn blank g32 iref vdd vss gp gn vbhead vbpc vbtail vddblank

* core with the CMFB sense tied to the OTA outputs
xcore gp gn outp outn outp outn vbhead vbpc vbtail vdd vss core
xbias iref vbhead vbpc vbtail vdd vss bias
* the switch rail and blank buffer on the supply that power-down cuts
xfbnet inp inn gp gn outp outn blank g32 vddblank vss fbnet_b
xinbias inp inn vss inbias
.ends lna_b
