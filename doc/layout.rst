Layout of the core
==================

The core (ota, replica and cmfb) is drawn as one cell, ``core``, by ``layout/core.py``. The script places IHP's PCells (library SG13_dev) one at a time and wires them itself. ``make layout`` writes ``build/gds/core.gds``, which is never committed, and ``make layout-png`` renders ``doc/core_layout.png`` from it.

.. image:: core_layout.png

How it is drawn
---------------

Every MOS device sits in a row of PCell units over its own tap row. A unit's gates are joined by a poly bar with an M1 strap above the diffusion. Sources and drains on the row's rail (the tap net) drop to it in M1. Every other terminal rises in M2 to one M3 strap per net above the row. A vertical M4 line per net on the left edge (the spine) joins the straps of different rows, and the ports are labelled on those M4 lines (50/25). All sizes come from the ``SIZES`` table at the top of the script, so a change of finger width, count or L needs no edit below it.

The rows from the bottom up:

=================  ==========================================================================================
row                contents
=================  ==========================================================================================
node_x             md, mcc and the output NMOS of both sides, one finger each, mirrored about the centre with the sides swapped, a dummy at each end, then the replica's mn, md and mcc
input_n_a, _b      input NMOS in ABBA and BAAB with a dummy at each end, then the sink of one side
input_p_a, _b      input PMOS, four units of 8 fingers a side in ABBA and BAAB, a dummy at each end, n-well and taps on head
replica_p          replica inverter PMOS in its own n-well on headr
head               head in four groups of 6 fingers with the replica head's three fingers between them, taps below and above (the 29.6 um fingers need both for LU.a)
pullup             pull-ups and cascodes
cmfb_n             mirror load and the cmc sink
cmfb_pair          the trip side of the pair split around the sense side, n-well on tail
cmfb_p             tail and the cmc diode
=================  ==========================================================================================

The cmn capacitor (one 45 um cap_cmim, top plate on cmn) sits beside the narrow rows, and its straps run in the gap above node_x. The sense resistors are 27 series segments of 50 um on each side, rsp and rsn interleaved at a 1.4 um pitch with a dummy segment at each edge. rsp is chained in M1 and rsn in M2, so the two chains never cross on one layer. The array is drawn upright in its own cell with M4 collectors for senp, senn, sense and vss, then turned on its side and placed above the cmn capacitor. Its straps run above the top row. The bypass caps stand beside the resistors, over the array. Dummies have gate, source and drain on their rail, so LVS drops them as shorted devices.

The PCell rounds an mcc finger of 8.075 um / 4 to 2.015 um, so ``spice/ota.spice`` gives mcc w = 8.06u and ``spice/replica.spice`` gives its mcc w = 2.015u.

Checks
------

``signoff/core.toml`` (kind analog, with the locked ``signoff/core.limits.toml``) lists core alone. Its schematic is ``spice/core.spice`` with the ota, cmfb and replica files. The ac bench, ``benches/core_ac.sp``, is the ac bench of the whole LNA with bias, fbnet and inbias included from their schematics, so only the core is extracted.

.. code-block:: sh

   make layout
   signoff extract signoff/core.toml                     # LVS and build/extracted/core.spice
   signoff run signoff/core.toml --only drc,lvs,pex -v
   signoff run signoff/core.toml

The last full run gave zero DRC errors, an LVS match (34 devices and 11 ports after merging) and 1226 fF of extracted wiring capacitance. The locked gain row on the extracted core:

==========  ================  =======
corner      core_gain_2mhz    limit
==========  ================  =======
tt          19.78 dB          19.5 to 20.5 dB
slow_cold   19.84 dB
slow_hot    19.75 dB
fast_hot    19.60 dB
fast_cold   19.79 dB
==========  ================  =======

The same bench on the schematic (``signoff sim signoff/core.toml ac --schematic``) read 19.74 dB at tt and 19.56 dB at fast_hot, so the drawn core moves the gain by less than 0.05 dB. fast_hot is 0.40 dB below 20 dB, outside the ±0.25 dB that the architecture asks for at every corner, although the locked row holds.

The planted fault ``tests/faults/sense_end_open.patch`` leaves the rsn end off the sense strap, and LVS catches it.

Area
----

The cell is 110 x 210 um, 23,100 um² (``core.area_um2``), against 9,000 um² estimated for the devices side by side. The sense array (58 x 80 um) and the three capacitors take nearly a third of it, and the spine on the left an eighth. The wiring is not packed: every row keeps its own straps and tap row, and rows of different widths leave empty space to their right.
