* inbias: transducer-side bias of the input capacitors
.subckt inbias inp inn vss

* 20 kOhm rppd to ground
xrp inp vss vss rppd w=1u l=77u
xrn inn vss vss rppd w=1u l=77u

* 20 pF per pin, four 5 pF units, holds the pins' common mode above 1 MHz
xcp1 inp vss cap_cmim w=57.74u l=57.74u
xcp2 inp vss cap_cmim w=57.74u l=57.74u
xcp3 inp vss cap_cmim w=57.74u l=57.74u
xcp4 inp vss cap_cmim w=57.74u l=57.74u
xcn1 inn vss cap_cmim w=57.74u l=57.74u
xcn2 inn vss cap_cmim w=57.74u l=57.74u
xcn3 inn vss cap_cmim w=57.74u l=57.74u
xcn4 inn vss cap_cmim w=57.74u l=57.74u
.ends inbias
