* inbias: transducer-side bias of the input capacitors
.subckt inbias inp inn vss

* 2 kOhm rppd to ground, so a driver's charge left on C0 drains in about 2 us; C0 shunts its noise above 1 MHz
xrp inp vss vss rppd w=2u l=15.4u
xrn inn vss vss rppd w=2u l=15.4u

* 10 pF per pin, two 5 pF units, holds the pins' common mode above 1 MHz; the least that keeps pm_cmfb
xcp1 inp vss cap_cmim w=57.74u l=57.74u
xcp2 inp vss cap_cmim w=57.74u l=57.74u
xcn1 inn vss cap_cmim w=57.74u l=57.74u
xcn2 inn vss cap_cmim w=57.74u l=57.74u
.ends inbias
