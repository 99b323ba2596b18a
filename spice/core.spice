* core: OTA, CMFB and replica, the drawn block
.subckt core gp gn outp outn senp senn vbhead vbpc vbtail vdd vss
xota gp gn outp outn cmc cmn vbhead vbpc vdd vss ota
xcmfb senp senn vtrip cmc cmn vbtail vdd vss cmfb
xreplica vtrip vbhead vdd vss replica
.ends core
