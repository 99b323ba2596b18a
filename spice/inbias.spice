* inbias: transducer-side bias of the input capacitors
.subckt inbias inp inn vss

* 2 kOhm rppd to ground
xrp inp vss vss rppd w=2u l=15.4u
xrn inn vss vss rppd w=2u l=15.4u

* 10 pF per pin, two 5 pF units, holds the pins' common mode above 1 MHz
xcp1 inp vss cap_cmim w=57.74u l=57.74u
xcp2 inp vss cap_cmim w=57.74u l=57.74u
xcn1 inn vss cap_cmim w=57.74u l=57.74u
xcn2 inn vss cap_cmim w=57.74u l=57.74u
.ends inbias
