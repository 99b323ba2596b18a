* top level opened at the OTA outputs and gates, for loop injection and probing

xota gpo gno xp xn cmc cmn vbhead vbpc vdd 0 ota
xcmfb outp outn vtrip cmc cmn vbtail vdd 0 cmfb
xreplica vtrip vbhead vdd 0 replica
xbias irefpin vbhead vbpc vbtail vdd 0 bias
xfbnet inp inn gp gn outp outn 0 fbnet
xinbias inp inn 0 inbias

* injection at the outputs, x at the OTA, y at feedback, sense and load
vip xp outp dc 0 ac {vdm+vcm}
vin xn outn dc 0 ac {vcm-vdm}
iip 0 xp dc 0 ac {idm+icm}
iin 0 xn dc 0 ac {icm-idm}

* gate current probes
vgp gp gpo dc 0
vgn gn gno dc 0
