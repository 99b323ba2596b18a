* bias, feedback network, pin bias and the power-down block around the core; each bench wires the core's own ports
xbias irefpin vbhead vbpc vbtail vdd 0 bias
xfbnet inp inn gp gn outp outn blanki vddblank 0 fbnet
xpdctl 0 0 blanki gp gn outp outn vbhead vbpc vbtail vddblank vdd 0 pdctl
xinbias inp inn 0 inbias
