* replica: quarter of one input half, gate tied to its own node x
.subckt replica vtrip vbhead vdd vss

* head, three fingers against the OTA head's 24, so it follows the head's current over temperature
xmh headr vbhead vdd vdd sg13_lv_pmos w=88.8u l=0.5u ng=3

* inverter, quarter of one side
xmp vtrip vtrip headr headr sg13_lv_pmos w=137.6u l=0.43u ng=8
xmn vtrip vtrip vss vss sg13_lv_nmos w=1.36u l=1u ng=1

* md and mcc, quarter size; mcc gate sits on x here as both sides rest at one voltage
xmd vtrip vtrip vss vss sg13_lv_nmos w=1.36u l=1u ng=1
xmc vtrip vtrip vss vss sg13_lv_nmos w=1.29u l=1u ng=1

.ends replica
