* bias: self-cascoded NMOS mirrors from the 10 uA reference
.subckt bias iref vbhead vbpc vbtail vdd vss

* reference stack; the long lower device runs in triode and holds the cascode in saturation
xmr0 sr iref vss vss sg13_lv_nmos w=2u l=4u ng=1
xmrc iref iref sr vss sg13_lv_nmos w=4u l=0.5u ng=1

* head reference, 10 uA, one finger of the head
xm10 s1 iref vss vss sg13_lv_nmos w=2u l=4u ng=1
xm1c vbhead iref s1 vss sg13_lv_nmos w=4u l=0.5u ng=1
xph vbhead vbhead vdd vdd sg13_lv_pmos w=29.6u l=0.5u ng=1

* tail reference, 10 uA, a third of the CMFB tail
xm20 s2 iref vss vss sg13_lv_nmos w=2u l=4u ng=1
xm2c vbtail iref s2 vss sg13_lv_nmos w=4u l=0.5u ng=1
xpt vbtail vbtail vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4

* cascode gate, 10 uA through a long diode at W/L 1, which splits the headroom so that pull-up and cascode
* both keep 70 mV over vdsat at every corner
xm30 s3 iref vss vss sg13_lv_nmos w=2u l=4u ng=1
xm3c vbpc iref s3 vss sg13_lv_nmos w=4u l=0.5u ng=1
xpc vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=2u ng=1

* estimated wire loads
cwr iref vss 10f
cwh vbhead vss 20f
cwt vbtail vss 10f
cwc vbpc vss 10f
.ends bias
