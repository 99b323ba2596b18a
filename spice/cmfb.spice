* cmfb: output common-mode loop, referenced to the replica trip point
.subckt cmfb senp senn vtrip cmc cmn vbtail vdd vss

* sense, 4.4 MOhm rhigh each side, 150 fF bypass against the pairs' gates
xrsp senp sense vss rhigh w=0.5u l=1350u
xrsn senn sense vss rhigh w=0.5u l=1350u
xcbp senp sense cap_cmim w=10u l=10u
xcbn senn sense cap_cmim w=10u l=10u

* fast path: 30 uA tail, gm/ID 24 at L 0.5, wide for the least vdsat at the slow corners
xmt tail vbtail vdd vdd sg13_lv_pmos w=180u l=0.5u ng=12

* 1:2 pair at L 0.5, near weak inversion, wells at the tail; the fast path rests at a third of the tail, so it can triple the pull-up
* Twice the width of the first pair lowers its vsg, which gave the tail 30 mV over vdsat at slow_cold; it keeps
* 105 mV now with the lower vtrip there (op bench, schematic).
xm1 a1 sense tail tail sg13_lv_pmos w=90u l=0.5u ng=8
xm2 vss vtrip tail tail sg13_lv_pmos w=180u l=0.5u ng=16

* a1 into the cmc diode, 10 uA, one finger of the pull-ups, which carry four times that
xma1 a1 a1 vss vss sg13_lv_nmos w=3u l=1u ng=1
xmc cmc a1 vss vss sg13_lv_nmos w=3u l=1u ng=1
xmpd cmc cmc vdd vdd sg13_lv_pmos w=5.66u l=0.71u ng=1

* slow path: a 1 uA OTA integrating on cmn sets the DC balance and drives the sinks
* Its pair at L 2 and mirror at L 4 keep the offset near 1 mV, and its small transconductance puts the doublet far under the crossover.
xms tails vbtail vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2
* The pair at 16 um, four times the first, keeps the slow tail's vdsat margin at 114 mV at slow_cold (11 mV before).
xm3 b3 sense tails tails sg13_lv_pmos w=16u l=2u ng=4
xm4 cmn vtrip tails tails sg13_lv_pmos w=16u l=2u ng=4
xmb3 b3 b3 vss vss sg13_lv_nmos w=2u l=4u ng=1
xmb4 cmn b3 vss vss sg13_lv_nmos w=2u l=4u ng=1

* integrator cap; its crossover with the fast path sits far below the loop crossover
xcc cmn vss cap_cmim w=45u l=45u
.ends cmfb
