* amp: a device at the top of the cell and two more one level down
.subckt amp a y vdd vss
Xstage a mid vdd vss stage
xmout y mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ output device
by y vss v = 0.5*v(mid)
.ends amp

* stage: its ground port is named apart from the parent's
.subckt stage in out vdd gnd_local
xmlo out in gnd_local gnd_local sg13_lv_nmos w = 1u l = 0.13u
+ ng=1
xmhi boost in out gnd_local sg13_lv_pmos w={2*1u} l=0.13u ng=1
bboost boost 0 v = v(in) + 0.3
bout out 0 v = 1.2 - v(in)
.ends stage
