Layout of the core
==================

The core (ota, replica and cmfb) is drawn as one cell, ``core``, by ``layout/core.py``. The script places IHP's PCells (library SG13_dev) one at a time and wires them itself. ``make layout`` writes ``build/gds/core.gds``, which is never committed, and ``make layout-png`` renders ``doc/core_layout.png`` from it.

.. image:: core_layout.png

How it is drawn
---------------

Every MOS device sits in a row of PCell units over its own tap row. A unit's gates are joined by a poly bar with an M1 strap above the diffusion. Sources and drains on the row's rail (the tap net) drop to it in M1. Every other terminal rises in M2 to one M3 strap per net above the row. A vertical M4 line per net on the left edge (the spine) joins the straps of different rows, and the ports are labelled on those M4 lines (50/25). All sizes come from the ``SIZES`` table at the top of the script, so a change of finger width, count or L needs no edit below it.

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
