Layout
======

The core (ota, replica and cmfb) is drawn as one cell, ``core``, by ``layout/core.py``. The script places IHP's PCells (library SG13_dev) one at a time and wires them itself. ``make layout`` writes ``build/gds/core.gds``, which is never committed, and ``make layout-png`` renders ``doc/core_layout.png`` from it. The feedback network is drawn the same way by ``layout/fbnet.py`` (Feedback network, below).

.. image:: core_layout.png

How it is drawn
---------------

Every MOS device sits in a row of PCell units over its own tap row. A unit's gates are joined by a poly bar with an M1 strap above the diffusion. Sources and drains on the row's rail (the tap net) drop to it in M1. Every other terminal rises in M2 to one M3 strap per net above the row. A vertical M4 line per net on the left edge (the spine) joins the straps of different rows, and the ports are labelled on those M4 lines (50/25). All sizes come from the ``SIZES`` table at the top of the script, so a change of finger width, count or L needs no edit below it. The helpers that place a PCell, stack vias and draw a strapped row of fingers with its tap row live in ``layout/draw.py``, which every leaf script imports.

Most rows are stacked beside the spine and reach it with their M3 straps. The three CMFB rows sit to the right, over the bypass caps, where an M3 strap would cross the straps of the stack. Each of their straps climbs to M5 at the row's left end and runs over the stack to the spine instead, and the sense-array straps do the same. The script lifts each of these rows until its M5 runs are at least 0.6 um from every other M5 run, and it stops with an assertion if two runs still come closer. Nets whose straps never overlap in height share one spine line, so the 25 nets of the spine take 12 lines (with pcp and pcn, which now join the pull-up row to the cascode rows).

The stack from the bottom up:

=================  ==========================================================================================
row                contents
=================  ==========================================================================================
node_x             md, mcc and the output NMOS of both sides, one finger each, mirrored about the centre with the sides swapped, a dummy at each end, then the replica's mn, md and mcc
input_n_a, _b      input NMOS in ABBA and BAAB with a dummy at each end, then the four-finger sink of one side
input_p_a, _b      input PMOS, four units of 8 fingers a side in ABBA and BAAB, a dummy at each end, n-well and taps on head
replica_p          replica inverter PMOS in its own n-well on headr
head               head in four groups of 6 fingers with the replica head's three fingers between them, taps below and above (the 29.6 um fingers need both for LU.a)
pullup             the two pull-ups on either side of the cmc diode, then the CMFB tail xmt and the slow-path tail xms
cascode_p, _n      each output cascode alone in its own n-well, tap and rail on its source (pcp, pcn), so an output pulled under vss never has vdd across the drain junction
=================  ==========================================================================================

The CMFB rows over the bypass caps:

=================  ==========================================================================================
row                contents
=================  ==========================================================================================
cmfb_pair          the trip side xm2 (drain on vss) split around the sense side xm1, n-well on tail
slow_pair          the slow pair xm3 and xm4 side by side between two dummies, n-well on tails
cmfb_n             xma1 and xmc, then the slow mirror xmb3 and xmb4 between two dummies
=================  ==========================================================================================

The cmn capacitor (one 45 um cap_cmim, top plate on cmn) sits beside the input NMOS rows, and its straps run in the gap above node_x. The sense resistors are 27 series segments of 50 um on each side, rsp and rsn interleaved at a 1.4 um pitch with a dummy segment at each edge. rsp is chained in M1 and rsn in M2, so the two chains never cross on one layer. The array is drawn upright in its own cell with M4 collectors for senp, senn, sense and vss, then turned on its side and placed above the cmn capacitor. The bypass caps stand over the array, with the M5 straps of the array just above them. Dummies have gate, source and drain on their rail, so LVS drops them as shorted devices.

Every finger of the current netlists is a multiple of 10 nm (1.36 um at L 1 for the input NMOS, md and the replica's mn and md, 1.29 um for mcc, 0.82 um at L 0.6 for the output NMOS, 17.2 um at L 0.43 for the input PMOS and the replica's, 5.66 um at L 0.71 for the pull-ups and the cmc diode), and every L keeps the gate bar's contacts on the 5 nm grid, so the PCells draw them exactly as the schematics give them. An L of 0.425 um put the contacts half a grid step off (design notes, Two channels' power).

Checks
------

``signoff/core.toml`` (kind analog, with the locked ``signoff/core.limits.toml``) lists core alone. Its schematic is ``spice/core.spice`` with the ota, cmfb and replica files. The ac bench, ``benches/ac.sp``, is the ac bench of the whole LNA; it includes bias, fbnet and inbias from their schematics itself, so only the core is extracted.

.. code-block:: sh

   make layout
   signoff extract signoff/core.toml                     # LVS and build/extracted/core.spice
   signoff run signoff/core.toml --only drc,lvs,pex -v
   signoff run signoff/core.toml

The figures below are from the last full run (``signoff run signoff/core.toml -v``), which ended SIGNOFF PASS. The gain is simulated on the extracted core.

==========================  ==========================================
figure                      value
==========================  ==========================================
DRC                         0 errors
LVS                         match, 38 devices and 11 ports after merging
wiring capacitance          1613 fF (``core.wiring_fF``, extracted)
area                        24,159 um² (``core.area_um2``)
==========================  ==========================================

==========  ================  ===============
corner      core_gain_2mhz    limit
==========  ================  ===============
tt          20.07 dB          19.5 to 20.5 dB
slow_cold   20.02 dB
slow_hot    20.15 dB
fast_hot    20.05 dB
fast_cold   20.03 dB
==========  ================  ===============

With the earlier node-x devices (L 0.7) the same bench on the schematic (``signoff sim signoff/core.toml ac --schematic --corner CORNER``) read within 0.01 dB of the extracted values at every corner, so the drawn wiring hardly moves the gain. That comparison has not been run again on the present sizes. Every corner is within 0.25 dB of 20 dB.

The planted fault ``tests/faults/sense_end_open.patch`` leaves the rsn end off the sense strap, and LVS catches it.

Area
----

The cell is 109.5 x 220.6 um, 24,159 um² (18,698 um² before the input PMOS and the pull-ups took twice their gate area and the cascodes their own rows), against 9,000 um² estimated for the first sizes side by side. The sense array (57 x 81 um) takes a quarter of it and the three capacitors an eighth, while the spine is 9 um wide. The rest is the wiring of the rows, because every row keeps its own straps and tap row, and the rows of the stack differ in width, which leaves empty space to their right (most of all beside replica_p).

Feedback network
----------------

fbnet is drawn as one cell, ``fbnet``, by ``layout/fbnet.py``, and ``make layout`` writes ``build/gds/fbnet.gds``. Most of it is one array of cap_cmim units, which holds Cin and Cf of both sides. A column on its right holds the transistors, vddb's rppd and capacitor, and the two Rf. Between them an M4 spine of 12 lines joins the array's tracks, which arrive in M5, to the column's M3 straps, and every port is labelled on its spine line (50/25). The lines are ordered outp, inp, gp, vss, gn, inn, outn, then rst, blankb, vddb, vdd and blank, so each gate has its own pin beside it, the gates are two lines apart, and blank stands apart from blankb.

The array is 10 x 8 slots at a pitch of 27.82 um across, 48 active slots in a ring of 32 dummies, all 25.82 um units except the four trim units (17.5 um, centred in their slots). Written top row first, with d for a dummy::

   d  d  d  d  d  d  d  d  d  d
   d  B  B  A  A  B  B  A  A  d      row 5
      . . . . . channel . . . . .
   d  B  B  A  A  B  B  A  A  d      row 4
   d  B  B  a  C  D  b  A  A  d      row 3
      . . . . . channel . . . . .
   d  A  A  b  D  C  a  B  B  d      row 2
   d  A  A  B  B  A  A  B  B  d      row 1
      . . . . . channel . . . . .
   d  A  A  B  B  A  A  B  B  d      row 0
   d  d  d  d  d  d  d  d  d  d

=======  ======================  =========  ============
letter   unit                    top plate  bottom plate
=======  ======================  =========  ============
A, B     Cin, 1 pF (20 a side)   gp, gn     inp, inn
a, b     Cin trim (2 a side)     gp, gn     inp, inn
C, D     Cf, 1 pF (2 a side)     gp, gn     outp, outn
d        dummy (32)              vss        vss
=======  ======================  =========  ============

Every letter is point-symmetric about the centre of the array: turned by 180 degrees, the array puts every A on an A, every C on a C, and so on. The rows are 27.82 um apart across a gap and 32.02 um across a channel, but that spacing is symmetric about the centre as well, so the centroid of each letter lies exactly at the centre, which the script asserts. A cap density that changes linearly over the array, C0 (1 + gx x + gy y), therefore scales each group by the same factor, its value at the centre, and Cin of gp against Cin of gn, Cf against Cf, and Cf against Cin of each side keep their drawn ratios. Mirrored left to right, the array turns every gp unit into a gn unit of the same kind, so the two sides also see mirrored neighbours.

The units of a gate sit in pairs of columns, and the two rows on either side of a narrow gap agree, because the capacitance between gp and gn loads the virtual ground as Cp does, twice over in the differential half circuit. A checkerboard with the same centroids read 211 fF between gp and gn. The column pairs with an empty track between the two gate tracks read 98 fF, and with the spine and the device row in their present order 66 fF (each from ``signoff extract signoff/fbnet.toml``, the extracted capacitors between the two nets summed).

Each unit's top plate (TopMetal1, the schematic's first terminal) is on its gate, so the bottom plate's parasitic to substrate sits on a pin or an output. The rows are paired across a wiring channel of 6.2 um, and 2.0 um separate all other rows and the columns. A unit in the lower row of a pair reaches up into the channel and one in the upper row reaches down, with a TopMetal1 tab from its top plate to a TopVia1 over its gate's M4 track, and an M5 tab from its bottom plate to its own track. From the bottom up the tracks are outn, inn, gn, an empty one, gp, inp and outp. The gate tracks must be in the middle, the only height that the TopMetal1 tabs of both rows reach while keeping 1.64 um from the other row's top plates. The tracks leave the array on the right under the dummy ring and climb to M5 into the spine. No M5 is wider than a bottom plate's 27 um, under the 30 um that would need slits, because the dummies' joints are 1 um wide.

Each dummy's top plate is tied to its bottom plate by a TopVia1 beyond its outer edge, and the ring's bottom plates are joined in M5 across the gaps and tied to vss at the spine. We checked what the kit's LVS does with such a unit on a trial cell with one cap_cmim whose plates both sat on vss: Magic extracts it as a cap_cmim from vss to vss, and signoff's LVS drops it as a shorted device (``signoff extract`` on the trial cell). The extracted netlist keeps the 32 dummies as shorted capacitors, which carry nothing in a simulation.

Each Rf is 10 series rhigh segments of 68 um (w 0.5 um), rfp and rfn interleaved at a 1.4 um pitch with a dummy segment at each edge, drawn as the core's sense resistors. rfp is chained in M1 and rfn in M2. With an even count both ends of each chain come down to the bottom, onto M3 collectors for gp, outp, outn and gn below the vss collector, and each signal collector ends at its own drop. LVS merges the segments against the schematic's l of 680 um.

The transistors are in one NMOS row over a vss tap row: the switch and clamp of gp, the buffer's two NMOS, the clamp and switch of gn, and the bleed (0.15/20 um). The buffer's PMOS stand right above their NMOS in a row of their own, whose n-well and tap are on vddb. Both clamps and the switch of gn are drawn with source and drain swapped, which LVS permutes, so that no stripe of a gate faces the other side's output. The row's straps are ordered gp, outp, rst, blankb, vddb, blank, outn and gn, so each gate lies at an end beside its own output and the two nets that follow vdd (blankb and vddb) sit in the middle, as far from one gate as from the other. Below the rows sit vddb's 8 um cap_cmim (top plate on vddb) and its rppd of 0.5/19 um.

``signoff/fbnet.toml`` (kind analog, with the locked ``signoff/fbnet.limits.toml``) lists fbnet alone, with ``spice/fbnet.spice`` as its schematic. Its ac bench includes core, bias and inbias from their schematics, and the configuration adds the ota, cmfb and replica files that the core's schematic needs, so only fbnet is extracted. The figures below are from ``signoff run signoff/fbnet.toml -j 2 -v``, which ended SIGNOFF PASS.

==========================  ==============================================
figure                      value
==========================  ==============================================
DRC                         0 errors
LVS                         match, 61 devices and 9 ports after merging
wiring capacitance          1310 fF (``fbnet.wiring_fF``, extracted)
area                        77,848 um² (``fbnet.area_um2``)
==========================  ==============================================

==========  ==========================  =================  ===============
corner      fbnet_gain_2mhz, extracted  schematic          limit
==========  ==========================  =================  ===============
tt          20.11 dB                    20.05 dB           19.5 to 20.5 dB
slow_cold   20.04 dB                    19.99 dB
slow_hot    20.19 dB                    20.13 dB
fast_hot    20.11 dB                    20.03 dB
fast_cold   20.09 dB                    20.02 dB
==========  ==========================  =================  ===============

The schematic column is from ``signoff sim signoff/fbnet.toml ac --schematic --corner CORNER``. The extracted gain is 0.05 to 0.07 dB higher, mostly because the wiring adds 151 fF between each gate and its own pin, about 0.7 % of Cin. In the same extraction each gate has 65 to 68 fF to vss, 11 fF to its own output (which adds to Cf) and 1 fF to the other output.

The cell is 325.4 x 239.2 um, 77,848 um². The MIM array takes 276.2 x 233.2 um of it (64,400 um², two fifths of the slots being dummies), the spine with its margins 11 um of the width, and the column 34 x 133 um beside the lower half of the array, which leaves the space above the column empty.

The planted fault ``tests/faults/cin_strap_open.patch`` stops the loop that takes the top plates to the gate tracks one unit short, so the last Cin unit of gp keeps its top plate off the gp track, and LVS catches it (faults check of the same run).

Pin bias
--------

The pin bias, ``inbias``, is drawn by ``layout/inbias.py`` as one row of its four 5 pF cap_cmim units (57.74 um square) in the order inp, inn, inn, inp, so the capacitors of the two pins share one centroid. The two rppd resistors (2/15.4 um) stand upright in a 16 um gap at the middle of the row, xrp just left of the centre line and xrn just right of it, with a shorted dummy rppd on each side and a substrate tap below them. Every top plate (TopMetal1) is on its pin. The inn plates are joined by a TopMetal1 bridge across the gap, which also picks up the upper end of xrn, and the inp plates by a TopMetal1 strap under the row, which xrp reaches through a Metal4 line. The bottom plates are joined on Metal5 and dropped to the tap.

``signoff run signoff/inbias.toml`` (kind analog, with the locked ``signoff/inbias.limits.toml``) ends SIGNOFF PASS: 0 DRC errors, an LVS match of 6 devices and 3 ports, 85 fF of wiring (``inbias.wiring_fF``), and the gain at 2 MHz with inbias extracted of 20.05, 19.99, 20.13, 20.03 and 20.02 dB at tt, slow_cold, slow_hot, fast_hot and fast_cold. The schematic reads the same to 0.001 dB, since the pins' bias network hardly loads the pins at 2 MHz. The cell is 254.2 x 63.3 um, 16,098 um² (``inbias.area_um2``).

Bias generator
--------------

The bias generator, ``bias``, is drawn by ``layout/bias.py`` in three rows beside a spine of five Metal4 lines, on which the ports are labelled. The bottom row holds the three self-cascoded stacks, each a 2/4 um floor device and its 4/0.5 um cascode, with the reference (xmr0, xmrc) between the two copies and a dummy at each end. The middle row holds the Widlar pair: xmwb as two units of 11 fingers with xmwa between them, so the pair shares one centroid, and a dummy at each end. The Widlar resistors (rppd and rhigh) stand beside this row on their own tap. The top row is the PMOS row in an n-well on vdd, with taps above and below because xph's 29.6 um finger needs a tie at each end (LU.a): xpt as two units of two fingers with xpw between them, then xph and xpc. Every finger has the schematic's width.

``signoff run signoff/bias.toml`` ends SIGNOFF PASS: 0 DRC errors, an LVS match of 14 devices and 6 ports, 190 fF of wiring (``bias.wiring_fF``), and the same gain row as the pin bias to 0.001 dB, since the bias nets are DC. The op bench with the bias extracted against its schematic agreed to four or five digits at every corner (head 163.3, 98.6, 239.5, 277.0 and 161.6 uA). The cell is 53.3 x 66.3 um, 3,533 um² (``bias.area_um2``).

Macro
-----

``layout/lna.py`` reads the four leaves' GDS, places them and joins them with straps into the cell ``lna``. The feedback network, the core and the bias generator stand in one row, with a channel of 13 horizontal TopMetal2 trunks under them, one per net, and the pin bias under the channel. No leaf uses TopMetal2, so the trunks may pass under any leaf's ports, and every vertical in the channel is on TopMetal1, which crosses the trunks without touching them. Each port of the core and the bias generator leaves its spine line on its own track's metal to the left of the leaf, steps down in Metal4 and climbs to a TopMetal1 drop onto its trunk, each in its own column. The feedback network's ports leave the bottom of its spine in Metal4 at depths 1.2 um apart and fan out in Metal5 to their columns. The pin bias's ports reach the channel on TopMetal2 over the leaf and change to TopMetal1 under the channel. The core's CMFB sense ports (senp, senn) drop onto the outp and outn trunks, which joins them to the outputs as in the schematic. The eight ports of lna are the left ends of their trunks, labelled on TopMetal2 (134/25).

The script also writes the LEF abstract ``build/lef/lna.lef``: the macro's size, each pin as the 4 um end of its trunk on TopMetal2, obstructions over the whole macro on Metal1 to TopMetal1, and the rest of the TopMetal2 straps as obstructions.

.. image:: lna_layout.png

