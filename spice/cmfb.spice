* cmfb: output common-mode loop, referenced to the replica trip point
.subckt cmfb outp outn vtrip cmc cmn vbtail vdd vss

* sense, 4.4 MOhm rhigh each side, 150 fF bypass against the pair's 90 fF gate
xrsp outp sense vss rhigh w=0.5u l=1350u
xrsn outn sense vss rhigh w=0.5u l=1350u
xcbp outp sense cap_cmim w=10u l=10u
xcbn outn sense cap_cmim w=10u l=10u

* tail, 30 uA, gm/ID 20 at L 0.5 for 0.1 V of headroom at slow_cold
xmt tail vbtail vdd vdd sg13_lv_pmos w=90u l=0.5u ng=6

* pair, gm/ID 22 at L 0.5, wells at the tail; the 1:2 split leaves the pull-up path three times its resting current
xm1 a1 sense tail tail sg13_lv_pmos w=45u l=0.5u ng=4
xm2 cmn vtrip tail tail sg13_lv_pmos w=90u l=0.5u ng=8

* mirror load at L 1, 10 and 20 uA near gm/ID 12; cmn is the high-gain node and drives the sinks directly
xma1 a1 a1 vss vss sg13_lv_nmos w=3u l=1u ng=1
xma2 cmn a1 vss vss sg13_lv_nmos w=6u l=1u ng=2

* pull-up path, 10 uA into the cmc diode; pull-ups carry four times that
xmc cmc a1 vss vss sg13_lv_nmos w=3u l=1u ng=1
xmpd cmc cmc vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* slow-path pole at cmn, 3 pF: sets the CMFB margin
xcc cmn vss cap_cmim w=45u l=45u

.ends cmfb
