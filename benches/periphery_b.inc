* bias, feedback network and pin bias around the core; each bench wires the core's own ports
xbias irefpin vbhead vbpc vbtail vdd 0 bias
xfbnet inp inn gp gn outp outn 0 g32 vdd 0 fbnet_b
xinbias inp inn 0 inbias
