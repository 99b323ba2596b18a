Design notes
============

Each failure we met while bringing up the first cut, with its cause and the fix. Figures are from the schematic and name the bench and corner that showed them, all run with ``signoff sim signoff/titlna.toml BENCH --corner CORNER``.

Static gain error from low A0
-----------------------------

With the plan's r = 0.5 and K = 1 the ac bench read 19.31 dB at tt and the stab bench a DC loop gain of 44 dB. The gain error came from A0, not from the crossover. The output conductance of the NMOS at node x and of the sink nearly doubled the net conductance at x, so the gain boost of 1/(1 - r) was only half effective. We raised r to 0.95 (the gds at x keep the net conductance positive, so the pair cannot latch), set K to 0.75, and gave the sink L 4. A0 is now 49 to 57 dB and the gain 19.56 to 19.81 dB over the four corners. fast_hot keeps only 0.06 dB of margin on the 19.5 dB limit.

Output NMOS at a longer L than md
---------------------------------

An output NMOS at L 2 against md at L 0.7 gave 2 dB more A0 at tt, but at slow_cold it carried 40 uA instead of 27 uA, the sink turned off and the output common mode sat 40 mV below vtrip (op bench). Mirrors across lengths do not track over corners. The output NMOS went back to the md finger at L 0.7.

Wrong operating point at the hot corners
----------------------------------------

At slow_hot and fast_hot the ac bench read 6.7 and 2.8 dB. The op bench showed outputs and gates at 0.61 V, md and the output NMOS off, and the CMFB pair fully steered. Two causes: the sink (W/L 0.5) could not outpull the pull-up, and once cmn reached the tail voltage M2 left saturation, the tail current moved to M1 and the fast path raised the pull-up further. The sink became W/L 2, strong enough to outpull the largest pull-up before cmn saturates.

CMFB phase margin
-----------------

The first CMFB, with 0.5 pF on cmn, read a CMFB margin of 32 to 38 deg (stab, tt and fast_hot). The high-gain path still added phase at the crossover. A 3 pF cap_cmim on cmn pushes that path's pole low enough that the fast path alone sets the crossover, which gave 60 to 64 deg at every corner.

Start-up at slow_cold
---------------------

The supply-ramp start took 197 us at slow_cold (startup bench). The gates start at 0 V and return through Rf in about 40 us per time constant. Meanwhile the output NMOS carries up to 1.5 times its resting current, the sink is off, and only the low-gain fast path holds the outputs, 50 mV below vtrip. Two changes fixed it. A 1:2 pair with a 1:2 mirror rests the fast path at a third of the tail, so it can reach three times its resting pull-up current. A larger resting sink current lets the high-gain path absorb the output NMOS excess. The ramp start now settles in 63.7 us at slow_cold.

Mirror ratio across finger widths
---------------------------------

The pull-up carried 2.75 times the cmc diode current instead of the drawn 4.6 at slow_cold, with a 4.33 um diode finger against a 20 um pull-up finger (a two-device check at ss, -40 C). The same effect put the head at 181 uA instead of 250 uA at tt in the first netlist. Every mirror now uses equal fingers on both sides, including the replica against the OTA, and the pull-up ratio reads 4.8 to 5.1 over the corners in that check.

Floating cascode gate
---------------------

A cascoded cmc diode gave nonsense operating points at every corner (outputs at 0.84 V, 290 uA in the pull-up). Its cascode gate was a local node of the cmfb subcircuit, because vbpc is not a cmfb port. We went back to the plain diode and matched the fingers instead.

Cp above budget
---------------

The op bench reads Cp = 4.9 pF per side at tt (4.2 to 5.3 pF over the corners) against the 1 pF budget. Cgd of the 384 um input PMOS is multiplied by the gain to node x, which r = 0.95 makes large. β falls to about 1/16, the loop crossover to 28 MHz at tt, and the noise rises by the (Cin + Cf + Cp)/Cin factor. Noise is still 7.1 nV/rtHz at worst, and the bandwidth is 30 MHz at worst. A narrower input PMOS at a lower gm/ID would cut Cp but cost headroom at slow_cold, where the head has 0.157 V today.

Output headroom at fast_hot
---------------------------

The op bench reads vds - vdsat = 9 mV for the output NMOS at the negative peak at fast_hot, against the plan's 50 mV. vtrip is 0.323 V there. THD still meets at -50.2 dBc (thd bench, fast_hot), but this is the corner with the least margin and the item stays open.

rhigh check
-----------

A single rhigh of w 0.5 um and l 710 um read 2.30 MOhm at 27 C, 2.68 MOhm at -40 C and 1.83 MOhm at 125 C (res_typ), about -2300 ppm/K as the kit states. Its noise current in ``.noise`` was 8.49e-14, 6.94e-14 and 1.10e-13 A/rtHz at those temperatures, which is 4kT/R to three digits, so Rf and the sense resistors do make thermal noise in the noise bench. Rf is 2.3 MOhm at tt rather than the planned 2.1 MOhm, which puts the high-pass corner at 67 kHz (ac bench, tt).
