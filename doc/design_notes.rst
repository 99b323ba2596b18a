Design notes
============

Each failure we met while bringing up the first cut and then giving it margin at five corners, with its cause and the fix. Figures are from the schematic and name the bench and corner that showed them, all run with ``signoff sim signoff/titlna.toml BENCH --corner CORNER``.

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

rhigh check
-----------

A single rhigh of w 0.5 um and l 710 um read 2.30 MOhm at 27 C, 2.68 MOhm at -40 C and 1.83 MOhm at 125 C (res_typ), about -2300 ppm/K as the kit states. Its noise current in ``.noise`` was 8.49e-14, 6.94e-14 and 1.10e-13 A/rtHz at those temperatures, which is 4kT/R to three digits, so Rf and the sense resistors do make thermal noise in the noise bench. Rf is 2.3 MOhm at tt rather than the planned 2.1 MOhm, which puts the high-pass corner at 67 kHz (ac bench, tt).

Common-mode step overshoot from two CMFB paths
----------------------------------------------

The first CMFB drove the pull-ups through a fast path (pair into the cmc diode) and the sinks through a slow high-gain node (cmn, 3 pF). A 10 mV step of the CM reference (cmstep bench, which steps a source in series with the sense inputs) overshot 15.9 % at tt and 18.8 % at fast_cold, against the 60 deg printed by the stab bench. The loop phase stayed near -120 deg from 2 to 20 MHz. The slow path's gain met the fast path's at a few MHz, a pole-zero doublet close to the 16 to 22 MHz crossover. We moved the doublet down by a factor of about 30. The slow path is now a separate 1 uA OTA (PMOS pair at L 2, NMOS mirror at L 4) integrating on the 3 pF at cmn, so its transconductance is 8 to 11 uS instead of about 0.3 mS, and the fast path alone sets the crossover. The cmstep bench now reads at most 1.2 % overshoot and pm_cmfb reads 69.8 to 75.7 deg over the five corners (schematic).

A first cmstep bench stepped a source in series with the OTA outputs and saw nothing, because the OTA output is a current source, so a series voltage changes no current in the loop. The step now sits in series with the CMFB sense inputs, which is a step of the reference.

Offset of the slow CMFB path
----------------------------

With the 1 uA OTA the output common mode sat 2.8 mV (tt) to 3.5 mV (slow_hot) away from vtrip (op bench). The OTA's gain was only about 32, because its L 4 NMOS mirror has 0.2 uS of output conductance at 0.5 uA, and cmn rested 0.11 V above the mirror's gate. We made the sinks 48 um at L 4, so they run at the mirror's current density and cmn rests near the mirror's gate voltage. The offset is now 0.7 to 2.0 mV, and the sinks' larger gate adds to the integrating capacitance.

Start-up held below vtrip by the pull-up range
----------------------------------------------

With the new CMFB the supply-ramp start settled in 67 us at slow_cold. While the gates climb back through Rf, the output NMOS runs above its resting current, the sinks are already off and the pull-ups sit at their largest current, so the outputs stay 16 mV below vtrip for about 50 us. We raised the resting pull-up from 44 to 54 uA (five fingers of the cmc diode) and with it the resting sink current, which the CMFB can take away. The ramp start now settles in 13 us at slow_cold before the kicks were added.

Output headroom at fast_hot
---------------------------

The first cut kept 9 mV of vds - vdsat on the output NMOS at the negative peak at fast_hot (op bench), against the plan's 50 mV. vtrip was 0.323 V there. Every NMOS at node x carries its current at one density, so vtrip and the output vdsat move together, and only a higher density raises the margin: it lifts vtrip by 0.10 V at fast_hot and 0.07 V at slow_cold while vdsat rises by about half as much. Shorter md and output devices did not help, since their threshold falls at the hot corner. With 0.95 um fingers (gm/ID near 8.5 at tt) the margin is 52 mV at fast_hot. The cost is at slow_cold, where vtrip reaches 0.529 V and the head keeps 90 mV of vsd, just under the plan's 0.1 V. The head current falls from 209 to 196 uA there and PSRR from 68.8 to 61.6 dB (psrr bench, worst of 30 samples), both still far from their limits. THD at fast_hot moved from -50.2 to -68.0 dBc (thd bench).

Gain centring
-------------

The gain at 2 MHz lies 0.2 to 0.45 dB below the cap ratio over the corners, set by the finite loop gain there. Rather than spend power on loop gain we centred the gain. We added a trim unit of about 0.46 pF (17.5 um square) to each Cin, so the ratio is about 10.46. The ac bench reads 19.90 (fast_hot) to 20.16 dB (slow_cold) at 2 MHz. Rf grew from 710 to 850 um, which lowers the high-pass corner to 102 kHz at fast_hot and lifts the band edge at 0.5 MHz there. The longer Rf slows the recovery from a gate kick to 71 us at slow_cold (startup bench), still inside the 100 us row.

Fault that passed by a hair
---------------------------

With the new CMFB the planted fault cmfb_tail_halved gave 100.3 us at tt, a catch by 0.3 us, and at slow_cold the settle measure found no crossing, so the run gave no value. The startup bench now lists its crossing measures as may_fail and prints the record length (300 us) when the output never settles, so the fault misses the row by a wide margin at four of the five corners.

Model bench
-----------

These were met while building the model bench (``signoff sim signoff/titlna.toml model --corner tt``).

The first run of the tone deck fitted HD2 and HD3 from an 800 mVpp record whose output was 12 mV. The deck set the second amplitude with ``alter`` and then called ``reset``, which puts the source back to the amplitude written in the deck. The deck was changed to reset first and alter after. It has since gone, and the model bench runs the thd bench at the two output peaks instead.

The noise block run failed its own check that the ac and noise sweeps agree. ngspice steps the two decade sweeps a little apart (1258.99 Hz against 1258.93 Hz at the second point), so the gain is now interpolated at the noise sweep's points.

The noise raw file with every device's share could not be read, because the kit's PSP devices give two noise sources the same name (``..._flicker`` twice). The deck writes that plot as ascii, and ``titlna.measure.raw.read_ascii_vectors`` reads repeated names. A source's total is the vector whose name no other vector extends, and the totals add up to the output noise within 0.1 %, which the reader checks at 2 MHz.

With ``cell = "core"`` the command bench's netlist held only the core, so the blocks that stay schematic were missing. The bench lists all four cells.

Time-domain model
-----------------

These were met while building the echo records (``make echo-records``, doc/echo_records.rst).

Inside the burst the model's output jumps between its clip levels at 125 to 155 V/us, while the extracted output slews at 32 to 51 V/us and creeps toward each rail. The waveforms differ by up to 1.4 V in the burst and its ring-down, but by 2.8 mV at most after the recovery and 0.26 mV in the echo. The model is a hard-clipped linear A(s) with no slew limit and no soft knee in the output stage. Echo gain and recovery agree, so we left it. A slew limit from the clip run's slope and a soft knee would be the fix if in-burst waveforms are ever needed.

The model's burst peak at the pins is 0.5 % below the transistors' (1.041 against 1.046 V at tt), although the 2 MHz transfer to the pins agrees to four digits. The gap arises while the output is clipped. The likely cause is the core's gate capacitance changing as the gates swing, which the model holds fixed. No run has isolated it.

At a 5 ns step the trapezoidal rule shifts the transducer's Qm 8 resonance by (ωh)²/12, and the pins read 0.24 % high (0.02 dB). We accepted it. A 2.5 ns step cuts it to 0.06 %, and a unit test covers both steps.

The clip deck wrote ``let envelope = v(burst)`` to its raw file as ``v(envelope)``, so the reader failed, as it should. The deck now writes ``v(burst)``. ngspice also cannot put a loop index inside a printed name, so the train deck prints ``echo_gain_db_N`` with the index last.

The echo record was rebuilt for the echo bench's two runs (``make echo-records``, doc/echo_records.rst), and both are now measured alike with titlna.measure.echo. At fast_hot the model's echo gain is back within 0.5 dB 3.0 us after the burst and the extracted core's only after 4.0 us, one step more than the record's 0.5 us tolerance, so the record lists a failure and ``make datasheet`` stops on it. The extracted gain stays 0.6 dB low while the burst-only output still peaks at 0.65 V and 0.16 dB low at 0.50 V, so the transistors lose small-signal gain over the top of the swing at the hot corner, where the model keeps full gain up to a hard clip. This is the likely cause and was not isolated by its own run. The model also has no gate clamp and no diodes across Rf. A soft knee in the model's output stage would be the fix. Until then the datasheet is not regenerated and stands in signoff/pending.

With blank, the echo bench's recovery in connection 0 agrees exactly at every corner (5.00 us on the model and the extracted core, ``make echo-records``), and the earlier miss at fast_hot is gone. The model first tied each gate to its output through the switch's resistance from its block run (0.2 to 8 kOhm). That put a pole at 1 / (Rs Cgate) inside the fitted OTA's unity-gain band and the blanked model was unstable (an eigenvalue at +76e6 1/s at tt), while the transistors are not, because the gates' capacitance loads the real output stage. The model now holds the gates and the output at 0 while blank is high, and reads Rs only to show that Rs times the gate's capacitance (4 to 160 ns) is short against blank. A window whose output is held at exactly zero reads -inf dB in the gain track. The blank block deck first read the supply for its high level from the ac plot, where v(vdd) is the small-signal 0, and the record's first run found the switch open; the deck keeps the operating point's supply in a control variable.

The echo train has no blank, since its bursts are received, not transmitted. Without the diodes across Rf its output falls below 20 mV 12.79 us after each burst on transistors at tt and 7.86 us after it in the model (``make echo-records``). With the channel resized for two channels' power (doubled Cf, 12 um clamp) the transistors recovered in 8.56 us and the model in 7.85 us, still 0.21 us outside the record's tolerance, and with all four leaves extracted (commit 3791b40) the transistors recover in 8.10 us, within 0.25 us of the model, so the record lists no miss. During the overload the gate clamp moves charge onto the gates that only Rf returns, and the model has no clamp. The record lists the ten bursts as misses, and the datasheet prints them. The fix would be the clamp's current against the gate voltage in the model's gate row, from a block run of the clamp. The echoes come 20 to 30 us after their bursts, and their gain on transistors holds to within 0.046 dB.

The first rerun of the record ran the echo bench with ``--at connection=0``, which judges every row at that connection, so the baseline row failed there and the sim's exit status stopped the record. The record runs the bench without ``--at`` again and reads its default run.

Dynamic-range record
--------------------

These were met while building the dynamic-range record (``make dynamic-range``, doc/dynamic_range.rst).

The record could not read the noise block run from a copy of the model bench's folder in build/models. The prepared decks included the header and netlist by their path in signoff's run folder, which the next corner's run empties, and ``cp -r`` gave the copies new times in any order, so a raw file could look older than its deck. The decks now include the header and netlist by name from their own folder, and ``make models`` copies with ``cp -rp``.

Without the diodes across Rf the -45 dBc point rose at every corner, most at fast_hot (0.684 to 0.865 Vpp) and tt (1.176 to 1.359 Vpp), and the range at fast_hot from 63.9 to 65.9 dB (``make dynamic-range``, doc/dynamic_range.rst).

The cubic fitted at 400 and 800 mVpp cannot carry HD2 at small tones where the transistors' HD2 does not follow a square law. At slow_cold it reads HD2 14.6 dB low at 50 mVpp (HD2 of -89.8, -90.7 and -93.3 dBc on transistors from the small tones up to the fitted ones), and THD 10.8 dB low there. Above about 1 Vpp the transistors clip, HD3 rises 4.7 to 8 dB per dB of output against 2 for a cubic, and the model's -45 dBc point lies 2.7 to 9.7 dB too high. The datasheet takes the -45 dBc point from the transistor sweep.

Transducer connections and recovery
-----------------------------------

These were met while making the amplifier take the stated burst however the transducer is connected. Unless a figure names another run, it is from ``signoff sim signoff/titlna.toml echo --corner CORNER --at connection=0,1,2,3`` with the core extracted and bias, fbnet and inbias from their schematics.

With one transducer terminal on the board's ground, or with a square driver at the pins, the pins carry up to 0.5 V of common mode besides the 1.0 V differential burst. Cin passes about 0.8 of both to a gate once the clipped loop no longer holds it, so gp swung from -0.30 to 1.39 V at slow_cold (gate_stress 1.39, 1.39 and 1.36 V for the grounded, bridge and single-ended connections). A pair of diode-connected NMOS between gp and gn (10 um at L 0.13) shares the charge with the other gate and brought every connection under 1.29 V at slow_cold and 1.31 V at the fast corners, where the outputs at the rails set the figure.

That clamp broke the recovery after a driven burst. The driver is released with one pin high, the transducer's motional current pushes the pins further, and the clamp conducts on that last edge only. The charge it moves stays on the gates, where only Rf can return it, so the outputs stayed at the rails for 22 us (single-ended) and more than 24 us (bridge) at slow_cold. A weaker clamp (1 um at L 0.5) lost the stress row (1.33 V) and recovered no faster. Antiparallel diode-connected NMOS across each Rf return each gate to its own output once the two are more than about 0.4 V apart, which brought recovery to 7 to 8 us. At 2 um and L 0.5 they cost 26 dB of THD at fast_hot (-39.5 dBc) and pumped the grounded connection's gate to 1.50 V. At 0.5 um and L 4 THD is -55.5 dBc at fast_hot (-66.0 dBc without them) and the gate stays under 1.32 V.

The same diodes tie the gates to the outputs whenever the two are far apart, as during power-up, so start-up fell from 35 to 76 us to 12 to 24 us. That freed Rf from the start-up limit, and Rf grew 1.6 times, to the 20 kHz floor of bw_low at slow_cold (22 kHz).

The clamp's channel at zero bias is a noise source between the gates. At 10 um and L 0.13 it carried about a fifth of the input noise power at 0.5 MHz and fast_hot. At 20 um and L 0.5 it was far worse (9.4 nV/rtHz at 2 MHz, fast_hot), which points to a lower threshold at the longer channel. We did not look further. At 3 um the bridge connection reached 1.32 V at slow_cold, so the clamp is 5 um (13 % of the noise power at 0.5 MHz and fast_hot).

The pin bias of 20 kOhm left the charge of a released driver on C0 for tens of microseconds, and the output sat at the rails until 10 us after release even without any clamp (single-ended connection, slow_cold). At 2 kOhm C0 discharges in about 2 us.

The first driven bench put 0.96 V at the pins, because the motional current drops across the driver's 50 Ohm. The driver now swings 1.1 V, and the burst row holds the pins at 1.0 V or more in every connection.

In the first echo deck the echo amplitude was lost between the two transient runs, because ``let`` puts a vector in the current plot and the first ``tran`` made a new one. The deck keeps it in a control variable.

In-band noise
-------------

The highest input noise density from 0.5 to 5 MHz (noise_band, at most 10 nV/rtHz) is set at 0.5 MHz and fast_hot. It read 11.33 nV/rtHz before this work. These are the attempts, each from ``signoff sim signoff/titlna.toml noise --corner fast_hot``:

1. NMOS at node x at twice the gate area (L 1 instead of 0.7 at the same W/L, so vtrip and r stay), with the 2 kOhm pin bias and the 10 um gate clamp: 12.43 nV/rtHz. The flicker at node x fell to about 16 % of the noise power at 0.5 MHz, and noise_2mhz fell from 7.42 to 7.36 nV/rtHz, but the clamp added about a fifth.
2. Rf 1.6 times longer and a 3 um clamp: 10.87 nV/rtHz, but the bridge connection reached 1.32 V at slow_cold.
3. Rf 1.6 times longer and a 5 um clamp: 11.23 nV/rtHz, the present design. At 0.5 MHz the input PMOS carry 43 % of the noise power, Rf 15 %, the clamp 13 %, node x 16 % and the pull-ups 7 %.

Rf is at the bw_low floor, and the input PMOS would need more gate area, which raises Cp and the noise at 2 MHz. The row stays in signoff/pending. slow_hot reads 10.0 nV/rtHz and the other corners 6.4 to 8.1. The row was met later by the resize under Two channels' power.

Headroom
--------

The head, the CMFB tails, the pull-ups and the output cascodes should keep 50 mV over vdsat at every corner (doc/op_table.rst). At slow_cold the supply of 1.08 V must hold vtrip, the input PMOS's vsg and the head, and vtrip sits near 0.5 V there. The attempts, from ``signoff sim signoff/titlna.toml op --corner CORNER --schematic``:

1. The node-x change above moved vtrip at slow_cold from 0.529 to 0.506 V. The head kept 12 mV, the CMFB tail 23 mV and the slow-path tail 5 mV, and the cascode at slow_hot 9 mV.
2. Twice the width on the head, on both tails and on their bias diodes: 5 mV more on each at slow_cold. The wider tails stay, since they bring the slow-path tail at slow_hot to 54 mV. A long cascode bias diode at W/L 1 instead of 0.5 gives the cascodes and the pull-ups 70 mV or more at every corner.
3. NMOS at node x at twice the width at L 0.7: vtrip at slow_cold 0.470 V, with 48, 59 and 40 mV on the head and the two tails. But vtrip at fast_hot fell to 0.336 V and the output NMOS kept only 14 mV over vdsat at the negative peak, so the L 1 design stays.

vtrip spans 0.41 to 0.51 V over the corners. The head at slow_cold and the output NMOS at fast_hot ask for opposite moves of it, so the head and tails stayed short at slow_cold and the item stood in signoff/pending until the resize under Two channels' power, which gave the head a current that falls toward cold. The worst PSRR sample there reads 65.3 dB, which meets the psrr_1mhz_margin row. The longer node-x L also raised the output NMOS's vdsat, and its margin at fast_hot fell from 52 to 39 mV. THD there is -66.0 dBc without the feedback diodes.

The planted fault cmfb_tail_halved halved the tail of 90 um. The tail is now 180 um, so the patch no longer applied and the faults check failed. The patch was made again from the new sizes.

Blank after transmit
--------------------

These were met while adding the blank input and taking out the diodes across Rf. Unless a figure names another run, it is from ``signoff sim signoff/titlna.toml echo --corner CORNER --at connection=...`` with the core extracted and bias, fbnet and inbias from their schematics.

After a driven burst the output's baseline stayed far off zero: the gate clamp's charge returned through Rf with the high-pass time constant, and the diodes across Rf only brought each gate to within about 0.4 V of its output. The diodes also leaked at the signal and cost THD at fast_hot. Both went for a blank switch per side that ties the gate to its output while blank is high, with the driver damping the pins for 4.5 us after its last edge (five ring-down constants of the damped arm) and blank high from 0.2 us after the last edge to the end of the damping. Baseline and recovery then held at the first try (below), and the work went into gate_stress, which at the fast corners leaves almost nothing over the supply: vdd is 1.32 V and the row's limit is 1.32 V, so any edge in the blank path that overshoots vdd or undershoots vss by a millivolt fails it. The attempts, all at fast_cold or fast_hot, connections 0 to 4:

1. Switches 10/0.13 um and two inverters on vdd (0.5/1 and 1/2 um): 1.3218 V (fast_cold, connection 0) and 1.3257 V (connection 1). At blank's rise the switch shorts a gate to an output 0.4 to 0.9 V away, the output jumps by 0.4 V in 0.3 ns, and the switch's gate capacitance kicks rst 3 to 6 mV over vdd.
2. Second inverter 4/8 um, first 1/2 um: 1.3212 V. The fast edge of blankb at blank's fall kicks rst over vdd through the second inverter's Cgd before it turns.
3. First inverter at L 0.5 um to slow blankb: 1.3244 V. Blank's own 5 ns edge now kicks blankb over vdd through the slower first inverter.
4. Second inverter at L 4 and 10 um to slow rst: rst went to -0.7 V (1.72 to 2.04 V across the PMOS), the gate-to-channel coupling of the long devices.
5. Switches at 5 um (the kick of attempt 1 grows with W squared: gate capacitance and the output's slew both scale with W), first inverter 0.3/0.6 um, second 1/2 um, and a 110 kOhm bleed on rst: 1.3197 V at fast_hot but 1.3205 V at fast_cold, where rst undershot vss by 0.7 mV at blank's rise.
6. As 5 with 30 fF on blankb: 1.3206 V, blankb 1.1 mV over vdd at blank's fall.
7. As 5 without the rst bleed, the buffer on its own supply vddb, 10 kOhm rppd from vdd with a long diode-connected NMOS bleeding 1 to 2 uA and 100 fF on it: the buffer's nodes sit 11 to 18 mV under vdd at the fast corners, and gate_stress reads 1.3194 V at fast_cold and fast_hot, set by the blank input itself at vdd against vss. This is the design.

The bench first drove blank from a pwl source at the corner's vdd parameter, which put 1.32000001 V on the first inverter's gate. The bench now drives blank as a logic output on the IP's own supply (a behavioural source at v(vdd) times a 0-to-1 pwl with 5 ns edges, through 200 Ohm).

Results at every corner and connection (``signoff sim signoff/titlna.toml echo``, every corner): gate_stress 1.079 to 1.3194 V, baseline 0.85 to 4.26 mV in connections 2 and 3 (4.26 mV at slow_cold, bridge), recovery 5 us in connections 2 and 3 at every corner, the first whole gain window after blank falls. In connection 4 (blank held low) gate_stress reads 1.302 to 1.311 V, recovery 6 to 7 us and the baseline 63 to 428 mV, as without blank.

The baseline depends on the ring's phase when blank falls. Outside CI, a copy of the echo bench with the end of the damping and blank's fall moved together by 0, 1/8, 1/4 and 3/8 of a period (``signoff sim signoff/titlna.toml echo --corner slow_cold --at connection=2 --at shift=0,62.5e-9,125e-9,187.5e-9`` on that copy) read 4.26, 6.48, 11.88 and 10.36 mV, against the hand estimate of 11.6 mV at the worst phase, and recovery 5, 5, 5.5 and 5.5 us. The worst phase keeps 8 mV under the row; the bench in CI keeps the first phase.

With the transducer floating (connections 0 and 1) nothing damps the pins, and blank freezes the arm's ring at its fall onto Cin: the baseline reads 22 to 109 mV there (no row judges it). Blank is meant for a driven, damped transmit, and the datasheet says so.

The pad diodes on each pin clamp the pin that swings below vss when one transducer terminal is on the board's ground: the pad current peaks at 0.94 to 1.69 mA (slow_cold to slow_hot and fast_hot) in connection 1 and stays at 1 to 7 uA elsewhere. The diode rectifies the burst and lifts the positive peak, so the burst row reads 1.11 to 1.27 V in connection 1.

Without the diodes across Rf THD at fast_hot reads -66.0 dBc at 1 MHz and -66.2 dBc at 0.5 MHz without mismatch (``signoff sim signoff/titlna.toml thd --corner fast_hot``, the final blank network), where it read -55.5 dBc at 1 MHz with them; the off switches, their gate at 0 V under sources near vtrip, add nothing that shows.

The diodes across Rf had also tied the gates to the outputs during power-up. Without them start-up takes 19 to 67 us (42 us at tt, 67 us at slow_cold) against 12 to 35 us before, inside the 100 us of the startup row but with less margin; a chip that holds blank high during power-up would tie the gates as the diodes did, which no run has tried. Their leakage had also raised bw_low at fast_hot (64.2 kHz now, 77.4 kHz with them) and noise_band there (11.05 nV/rtHz now, 11.23 with them). All from the CI run of commit 34a7ad4 (``bash .ci/run`` in a fresh clone, core extracted).

The first thd deck ran its 0.5 MHz tone for exactly eight periods, and the post script refused it as shorter than eight periods by a rounding step. The second tone now runs 16.5 us, of which the last eight periods are read.

Two channels' power
-------------------

These were met while bringing the channel to the current that two channels on one reference can afford (power_channel, at most 0.48 mW at tt) with noise_band at 9.5 nV/rtHz or less and 50 mV of headroom at every corner. Unless a figure names another run, it is from ``signoff sim signoff/titlna.toml BENCH --corner CORNER --schematic`` on a copy of the tree, with the core from its schematic.

Cin and Cf doubled with Rf at l 680 um read 9.43 nV/rtHz at fast_hot, but the 5 um gate clamp let gp reach 1.347 V against vss at slow_hot in connection 1 (echo bench): with one pin on the board's ground the pins' common mode lifts both gates, and the larger Cin passes more of it, so the clamp between the gates must hold the difference lower. A 10 um clamp gave 1.317 V there and 12 um 1.309 V; 12 um costs 0.2 nV/rtHz at fast_hot against 10 um (9.30 against 9.11), which we spent for the 11 mV of margin.

In the same runs the output went 28 mV under vss on a driver edge at fast_hot (connections 2 and 3), because the doubled Cf pulls it there, and the cascode PMOS, drain on the output and bulk at vdd, saw 1.348 V. Each cascode now sits in its own n-well tied to its source (two rows of their own in layout/core.py), and the row reads at most 1.3195 V at the fast corners, set by the blank input itself at vdd. Without the body effect the cascode's vsg fell, pcp sat lower and the cascode kept only 4 mV over vdsat at slow_hot (op bench); the cascode bias diode went from W/L 1 to 1.5 (3/2 um), which gives the cascodes 81 mV and the pull-ups 56 mV at their worst corners.

The head's current must fall toward cold. A Widlar leg in weak inversion, fed by one finger of the tail reference (2.5 uA) and with an rppd of l 28 um alone, gave the head 124 uA at slow_cold, 180 uA at tt and 221 to 254 uA at the hot corners: the log term in n Ut ln(K I1 / I2) / R holds the cold current up. With part of R in rhigh (12 um of rppd and 3 um of rhigh), whose -2300 ppm/K raises R toward cold, the head reads 99, 163 and 240 to 277 uA, the head keeps 67 mV over vdsat at slow_hot and 99 mV at slow_cold, and vtrip spans 0.39 to 0.50 V.

The output stage first came down by its mirror ratio: K = 0.5 at L 1 and pull-ups of three fingers read 9.93 nV/rtHz at fast_hot, worse than before, because a lower K lowers the OTA's transconductance and raises the input-referred noise of every device at the output (the pull-ups' share rose from 7.3 to 8.6 % while their current fell from 60 to 38 uA). K went back to 0.75 and only the pull-ups and sinks came down: four fingers of the cmc diode instead of five, at L 0.71 for twice the gate area at the same W/L, 9.59 nV/rtHz.

The output NMOS at md's L 1 kept 41 mV over vdsat at the negative peak at fast_hot, and 49 mV at L 0.7. At L 0.5 it kept 58 mV, but as a mirror of md at L 1 it carried 3.6 uA at slow_cold against 19 uA at fast_hot, and gain_band fell to 19.44 dB at slow_cold (ac bench). It is at L 0.6: 54 mV at fast_hot, 7 to 31 uA over the corners, gain_band 19.93 dB at slow_cold.

The input PMOS at 1, 2 and 3 times the gate area of 384/0.3 um at the same W/L read 9.59, 9.07 and 9.02 nV/rtHz at fast_hot, with Cp at 5.1, 8.4 and 11.4 pF there and noise_2mhz at 6.49, 6.37 and 6.47 nV/rtHz; three times the area also left the head only 43 mV at slow_hot, so it is twice. Node x at 1.5 times its gate area (L 1.22) gave 9.12 nV/rtHz but lowered vtrip and left the output NMOS 51 mV at fast_hot, so node x stays at L 1.

The first drawing of the larger input PMOS at L 0.425 um failed DRC with 304 contacts off the 5 nm grid and two short contact bars: the gate bar's contacts sit at each gate's centre, half of 0.425 um off the grid. The input PMOS and the replica's are at L 0.43 um with 17.2 um fingers, the same W/L.

The planted fault cin_unit_missing took one 1 pF unit from each Cin. With twenty units a side that moves the gain by 0.43 dB, and slow_cold would still read 19.6 dB, inside the gain_2mhz row. It is replaced by cf_unit_missing, each Cf drawn with one unit instead of two, a slip in the unit count of the same block, which raises the gain by about 6 dB.

The lower output current costs range at slow_cold, where the output NMOS carries 7 uA: the -45 dBc point there fell from 1.643 to 0.854 Vpp and thd_1mhz at 400 mVpp reads -64.0 dBc against -86.4 dBc before (``make dynamic-range``, doc/dynamic_range.rst, and the signoff run below). Every other corner keeps at least 1.03 Vpp, and the -45 dBc of the specification holds at 400 mVpp everywhere.

Results with the core extracted (``signoff run signoff/titlna.toml`` on commit 28804c4, the circuit as it stands): noise_band 6.15 to 9.30 nV/rtHz, the worst at fast_hot; power 0.425 mW at tt; gate_stress at most 1.3195 V over the five connections; recovery 5 us and baseline at most 4.67 mV; bw_high at least 15.9 MHz (slow_cold); thd_mismatch at worst -66.78 dBc of 30 samples at fast_hot; psrr_1mhz at worst 67.06 dB (slow_cold); startup 17.9 to 67.2 us. In the noise bench at 0.5 MHz and fast_hot (same run) the clamp's two devices carry 17 % of the noise power, Rf 11 %, and the blank switches in their off state under 0.01 %.

Whole macro
-----------

These were met while drawing the feedback network, the pin bias and the bias generator and assembling the macro lna. Each figure names its run.

The leaves' own configurations first stopped with "unknown subckt ota" in the ac bench: the bench includes spice/core.spice, which instantiates ota, cmfb and replica from files of their own, and only the core's configuration listed them. Each leaf configuration now adds them under ``[spice] include``.

The first array of the feedback network was a checkerboard of gp and gn units with the same centroids, and it read 211 fF between gp and gn (``signoff extract signoff/fbnet.toml``, the extracted capacitors between the two nets summed). That capacitance loads the virtual ground as Cp does. Units of one gate in pairs of columns with an empty track between the two gate tracks read 98 fF, and with the spine and the device row reordered 66 fF. The extracted gain at 2 MHz sits 0.05 to 0.07 dB above the schematic's (``signoff run signoff/fbnet.toml``), mostly from 151 fF between each gate and its own pin.

Once the titlna configuration simulates the feedback network from its layout, the planted fault cf_unit_missing, a patch of the schematic alone, no longer changed the simulated netlist. The fault is now cf_trim_size, the Cf units drawn at the trim size in the unit table of layout/fbnet.py and in the schematic alike, which raises the gain by about 7 dB.

The macro's first Metal5 jog under the feedback network put its TopMetal1 pad 1.16 um from the dummy ring's TopMetal1 (TM1.b asks 1.64 um, ``signoff run signoff/lna.toml --only drc``). The jogs start 1 um lower now.

With all four leaves extracted the CI run of commit 80db3fd failed two rows. psrr_1mhz_margin read 61.1 dB at slow_cold (96 of 150 samples under 65 dB): in the feedback network's device row the straps of blankb and vddb, which follow vdd, lay beside gn's strap and not gp's, 12.6 fF against 0.4 fF (``signoff extract signoff/fbnet.toml``), which puts the supply on the gates differentially. With gp and gn at the two ends of the strap order, each beside its own output, and blankb and vddb in the middle, the difference is 1.3 fF and the worst of six samples read 66.1 dB (``signoff sim signoff/titlna.toml psrr --corner slow_cold --samples 6`` on a copy). gate_stress read 1.3207 V at fast_cold and 1.3217 V at fast_hot, blankb kicked over vdd at blank's rising edge through 2.6 fF between the neighbouring spine lines of blank and blankb. With blank's line moved to the end of the spine the two share 0.98 fF and the echo bench read at most 1.3196 V at fast_cold and fast_hot in connections 0 and 2 (same copy).

In the same run the planted fault cf_trim_size failed to build: the kit's PCell library writes preprocessed modules into the temporary folder under fixed names, so two layout builds at once (the faults of one run, or a run beside another) took each other's files. ``make layout`` now gives every build its own temporary folder, build/tmp.


Two channels and their modes
----------------------------

These were met while building the two-channel top: the shared reference bref, the power-down block pdctl around each channel, and channel B. Figures are from ``signoff sim signoff/titlna.toml BENCH --corner CORNER`` with the four drawn leaves extracted and bref, pdctl and channel B's feedback network from their schematics.

The first power-down drew 2.69 uA at tt with both channels down (modes bench), against 1 uA. Most of it, 1.14 uA a channel, was the bleed of the blank buffer's supply inside the feedback network, which holds that supply a few millivolts under vdd. The feedback network's supply port now comes out of the macro lna as its own pin (vddblank), and pdctl feeds it through a PMOS that opens while the channel is down: 0.45 uA at tt.

The first pdctl ran its gates from vdd, and the echo_top bench read gate_stress 1.358 V at tt when pd_a rose. The NOR that makes the release reset had its stack node kicked past vss while its output sat at vdd, and the hold driver's rail, a PMOS diode with no load, was kicked 31 mV over vdd. At 1.32 V an edge that overshoots vdd or vss by a single millivolt breaks the 1.32 V limit on device voltages, since a pin at vdd already reads 1.3195 V against vss at fast_hot. Every gate of pdctl and bref now runs from a rail vdl one PMOS diode under vdd (0.1 to 0.3 V down) with its own capacitor (1.9 pF in pdctl, 0.6 pF in bref), whose diode is kept on by a weak PMOS bleed from a bias line while the channel is up; the release timer's capacitor hangs from vdl and is emptied by a bias-fed sink, so no timer node rests at vdd. Only the switches that must face vdd (the bias-line pulls and the blank supply's switch) have gates on vdd's side, each from its own inverter that drives nothing else, with 0.4 pF on its output.

With pdctl in the channel benches, blank reached the feedback network's buffer from a fast gate instead of the chip's 5 ns edge, blank undershot vss by 16 mV and the echo bench read gate_stress 1.3483 V at fast_hot in connection 2. The last gate of pdctl now drives blank through 25 kOhm into 0.2 pF, which gives the edge of the chip's logic and filters the kicks of the gates before it: 1.3156 V there.

At wake-up the echo_top bench (case 1, channel A powered down and up while channel B receives) recorded three attempts on gate_stress_top at fast_hot, each with the figure it left. First, gates on vdd: 1.358 V at tt in the release NOR. Second, gates on vdl: 1.3304 V at fast_hot, a cascode with its gate on vbpc, kicked 7 mV over vdd by its pull's channel charge at turn-off, against an output kicked under vss by the charge the opening hold left on its middle node. Third, pulls of 0.15/0.5 um with 0.5 pF from each bias line to vdd, and the middle-node ties closed some 50 ns after the release reset, so that the hold's charge lands on the gates: 1.3230 V, now set by diode nodes (the Widlar leg's va inside the drawn bias generator and the timer's own mirror) kicked 2 to 4 mV under vss as vbtail leaves vdd. A 0.2 pF capacitor on the timer's node came after that run, and with channel B's own feedback network in place the same bench read 1.3203 V in case 1 and 1.3196 V in case 2 at fast_hot, and 1.089 V at slow_cold. What remained then sat inside the drawn bias generator, so the row stood in signoff/pending with its best figure, until the slow hold and pd's RC met it (The modes made safe). In power-down itself, with the burst on the held pins (case 2), the largest device voltage stayed at the pins' own 1.3195 V until the wake-up.

With the head's pull at 0.3/2 um the power-down current read 76.8 uA at fast_hot (modes bench): the Widlar leg leaks microamperes off vbhead at 125 C and the weak pull let the line sag to 1.04 V, where the heads conducted. At 1/0.13 um vbhead stays within 6 mV of vdd and a hand .op of the same netlist read 11.4 uA, which is leakage.

The model's gain of channel B at 32 dB read 3.77 dB under the transistors at fast_hot and 0.31 dB under them at slow_cold in the CI run of commit 1d1d638 (model_gain_32, model bench). The block run of fbnet_b held every node at 0 V, where at fast_hot the gain switches and the PMOS beside them do not sit as they do in the amplifier. With the gates and outputs of the block run at 0.42 V the model bench reads 0.08 dB at fast_hot and 0.10 dB at tt, but still 0.312 dB at slow_cold. A closed loop from the OTA's gain as measured at 2 MHz instead of its two-pole fit, worked by hand on the slow_cold run folder, gave 0.357 dB, further off. At 32 dB the loop gain at 2 MHz is only about 4 dB, so the closed loop leans on what the model leaves out of the core's gate admittance (its conductance, and Cp read in channel A's loop at 20 dB). The row stands in signoff/pending at 0.312 dB after these three attempts.

The startup bench on the two-channel IP stopped at tt in the CI run of commit 1d1d638 with "timestep too small" in a pad diode at 24.5 us, so startup, power and power_budget had no value there. A hand run of the ramp start reproduced it, and each of a charge tolerance of 1e-16, a 1 TOhm shunt on every node and the trapezoidal method got past it. The bench now sets chgtol=1e-16 and reads 38.9 us and 0.880 mW at tt, and startup 25.1 to 68.4 us at the other corners (startup bench, one run per corner).

The planted fault cmfb_tail_halved (the CMFB tail at half its width) is judged by the start-up row. With the release reset holding the gates on the outputs at power-up, start-up with the fault read 38.3 us at tt, 67.2 us at slow_cold and 31.7 us at fast_cold, inside 100 us, and the row caught it only at the hot corners, where the output common mode stays 19 to 25 mV off vtrip and the bench prints its 300 us record (startup bench on a patched copy, one run per corner). The same patch is now also judged by cm_settle, which it moves from at most 0.28 us to 7.9 us at slow_hot and fast_hot (cmstep bench on the copy).

An operating point of the two-channel IP with a channel down converged at tt and fast_hot, but at slow_cold both gmin and source stepping failed and ngspice fell back to its transient operating point, which ran for minutes. The supply current of each mode (supply_modes bench) is therefore a bench that no row uses, run by hand at tt, and the power-down rows keep their transient in the modes bench.

In the first run of the delay bench at slow_cold the operating point of the whole IP with both channels on failed gmin and source stepping and fell back to ngspice's transient operating point, which ran for more than ten minutes, while the ac_top bench, the same circuit with the transducers' Rm quiet, converged by gmin stepping. With Rm quiet in the delay bench too it converges at once (delay bench, slow_cold). We have not found why the noisy flag of a resistor moves the operating point's convergence.

The delay bench reads the group delay of channel A 418 ps longer than channel B's at tt and 1,104 ps longer at fast_hot, without mismatch, and over 30 fixed-seed samples at tt the difference spans -1,265 to 2,253 ps with a sigma of 706 ps (each channel's own delay has a sigma near 0.49 ns). The two feedback networks differ (fbnet_b's zero resistor and switches), but we have not traced which part sets the systematic difference or the spread. No limit is set for it; the datasheet prints it.

Channel B at 20 and 32 dB
-------------------------

These were met while building fbnet_b, the switched feedback network of channel B. Figures are from ``signoff sim signoff/titlna.toml BENCH --corner CORNER --at g32=...`` with fbnet_b from its schematic and core, bias and inbias extracted.

At 32 dB the fixed Cf is one trim-size unit (0.46 pF, Cin/45). With Cf alone the gain fell with frequency, from 31.88 dB at 1 MHz to 30.71 dB at 3 MHz at slow_cold (ac_b), a spread wider than the 1 dB window of the gain32_band rows. The loop gain at 2 MHz is only about 20 dB at 32 dB, so the closed-loop pole near 7 MHz is already felt across the band. We put a 25 kOhm rppd in series with the fixed unit. Its zero sits at about twice the closed-loop pole and leaves the response maximally flat: the band now spans 31.67 to 31.72 dB at slow_cold and 31.67 to 32.40 dB over the five corners. The resistor's own noise appears at the output unamplified, 0.5 nV/rtHz referred to the pins.

The same resistor in series at 20 dB cost 4 deg of pm_signal, 56.1 deg at slow_hot (stab_b), because it drops the feedback factor above 16 MHz, under the 20 dB crossover. It now sits on the gate side with a 20 um NMOS across it that is on at 20 dB, and pm_signal_b reads 60.3 to 64.7 deg, within 2 deg of channel A.

The first switch drivers sat on vdd. In channel A's echo run a burst in connection 1 takes the gate nets to -0.20 V at fast_cold and -0.15 V at tt, so an on switch with its gate at vdd would see 1.52 V. The drivers now run from vdds, a rail through 81 kOhm from vdd clamped by three diode-connected NMOS in weak inversion. It sits at 1.00 V at tt, 1.05 V at fast_cold and 0.72 V at fast_hot, and 6 mV under vdd at slow_cold, where the 100 um switch needs every millivolt (0.34 kOhm there). It draws 2.4 uA at tt and 8 uA at fast_hot.

With vdds at 0.72 V at fast_hot, the NMOS switches opened once the gate nets passed about 0.4 V in a burst, and the output then kicked the plates behind them over vdd: 1.45 V on the zero resistor's node in connection 1 and 1.39 V on the switched plate in connection 3 (echo_b, fast_hot, 20 dB). A PMOS beside each switch, its body on the switched node, conducts over the top of the swing, and gate_stress_b reads 1.3193 V in both connections, the supply itself.

At 32 dB the gates follow the pins' common mode more closely, because Cf is a quarter of its 20 dB value, and the gate nets reach -0.31 V in connection 1 at tt (echo_b). The PMOS gates, then on vdds at 1.0 V, saw 1.35 V. We first drove them from the rail's first tap, but at fast_hot that tap sits at 0.455 V against a gate net at 0.425 V, and the PMOS leak across the fixed Cf took bw_low_32 to 527 kHz (ac_b). They are now driven from vpg, a rhigh divider halfway between vdds and that tap (0.59 V at fast_hot), and bw_low_32 reads 41 to 163 kHz over the corners. The leak still raises the fast_hot corner from 132 kHz.

At 32 dB blank's rising edge kicked the off switch gates about 40 mV under vss through the 100 um switches. They hung on the gain inverter's output, and that inverter's NMOS, its gate on g32 at vdd, saw 1.36 V in connection 3 and 1.34 V in connection 1 (echo_b, fast_hot). The gain inverter now drives only the second inverter, and a third inverter, whose input sits on vdds, drives the NMOS switch gates.

The stab_b bench at fast_cold and the echo_b bench at tt, both at 32 dB, found no operating point from zero (gmin and source stepping failed in the extracted core). A nodeset of the gates and outputs at 0.4 V lets stab_b converge, and the margins it gives match the neighbouring corners.

The modes made safe
-------------------

These were met while taking in the review of the modes (slow edges at every mode change, the Widlar foot switch, pulls on cmc and cmn) and while building the wake bench, in which both channels wake at once from the operating point of a long power-down, channel B at 32 dB. Figures are from ``signoff sim signoff/titlna.toml BENCH --corner CORNER --samples 0`` with core, bias, fbnet and inbias extracted and bref, pdctl and fbnet_b from their schematics; where a figure is from a working copy with a change that the product does not carry, that is said.

The product carries three changes. The hold's driver NMOS is 0.3/2 um instead of 2/0.13 um, so the hold opens slowly and its channel charge leaves through the hold rather than through the release reset onto the outputs. pd enters pdctl and bref through 25 kOhm into 0.2 pF, as blank leaves pdctl, since the pin sits at vdd and its fast edge kicked the first gate's output under vss. bref's refoff has 0.4 pF to vss against the pin switch's kick as the open pin falls from the rail. With them gate_stress_top reads 1.31993 V at fast_hot in case 1, the largest pair then being g32_b's inverter on the pin's own level, and at most 1.0887 V at slow_cold, with echo_top_gain 31.675 to 31.905 dB (echo_top bench, both cases at both corners). The row leaves signoff/pending.

The wake bench reads 1.3230 V at fast_hot on the product and 1.1596 V at slow_cold, and both channels' gain is within 0.5 dB after 5 to 6 us (wake_long). At fast_hot va in each bias generator falls 3 mV under vss at 2.053 us, 53 ns after pd, as vbtail leaves vdd, so the Widlar leg's PMOS sees 1.3230 V; next come g32_b at 1.3202 V and pulls at 1.32007 V, both from the supply ringing 0.2 mV over its level as the pulls' driver charges its 0.4 pF in 1.5 ns, about 240 uA through vdl into the package's 2 nH and the 100 pF of decoupling. The slow hold also moves figures while the channel is up. Its gate, held low by the 0.3/2 um NMOS against the 8 um PMOS's leakage, sits 2.7 mV over vss at fast_hot (0.04 mV before) and is no longer an AC ground for the hold's 320 um of overlap on the gate nets. Against the signoff run of 2699bbc, the CI runs of commits ca3afc6 and 95189fd (the same circuit) read pm_cmfb 0.69 deg higher at fast_hot (82.22 deg), thd_1mhz 1.04 dB lower at slow_cold (-63.86 dBc), bw_low 0.004 kHz higher at slow_cold and every gain within 0.001 dB; wake reads 5.5 us at tt instead of 5.0 us, one period window later. We have not traced the THD move to a device. The new devices in pdctl and bref also move every mismatch sample to other random draws, so the mismatch rows were compared by their spread: psrr_1mhz_top_a's worst sample reads 56.36 dB (57.06 dB before) and psrr_1mhz_top_b's 56.76 dB (58.37 dB), thd_mismatch -70.60 to -66.37 dBc (-70.64 to -66.36), pm_cmfb_mismatch 74.16 to 75.52 deg (74.00 to 75.38).

gate_stress_wake stands in signoff/pending after three attempts, two of them on working copies:

- The foot switch of the review's MO3, an NMOS of 10/0.13 um at the foot of the Widlar resistor gated by iref, with rppd at 11.2 um instead of 12 to keep the head leg within -1.2 to +0.6 % of its current (hand op runs of the generator alone), cut the generator's leak in power-down from 4.24 to 0.096 uA at fast_hot and pd_current to 2.68 uA there (modes bench, 0.063 uA at tt). With the switch open the node above it floats 0.215 V up, and at wake-up its fall through the Widlar transistor's gate capacitance pulled va 33 mV under vss (1.353 V); 0.2 pF from iref to va, which rises first, held va at its power-down level. The head line and vdd then rose over 1.32 V (1.3204 V).
- The pulls' drivers reached their 0.4 pF through rhigh (about 0.1 us for pulls, half that for cut), so the supply stayed under 1.31985 V, and the head's pull was 3 um wide instead of 1, since the Widlar gate's rise kicks vbhead through 220 um of overlap while the pull holds it; with pd through 100 kOhm in bref against a 0.11 mV kick of refon, the wake read 1.31997 V at fast_hot and 1.0958 V at slow_cold, in 5.5 and 6 us. A driver PMOS of 0.3/2 um instead had let pdi's edge kick pulls under vss (1.3239 V).
- With those changes, power-down entry broke gate_stress_top: in echo_top case 1 at fast_hot the replica's head node followed vtrip, which floats once the replica's head stops, under vss: 1.3465 V with pulls on cmc (to vdd) and cmn (to vss) brought out of the core as pins, 1.3302 V without the pulls, and 1.32455 V also without the foot switch. Only the three changes above, without the slowed pulls and the wider head pull, keep power-down entry within the row, so the product carries only those. Holding vtrip, inside the drawn core, while the bias goes down is the next step.
Regression time
---------------

CI took 6,747 s on 8 cores in the run of commit 2699bbc, most of it in titlna's transients on ngspice's default Sparse solver. These notes are what the cuts moved and what they left, read against a ``signoff run signoff/CONFIG.toml --only spec`` of every configuration on commit 2699bbc (Sparse, the old benches) and the CI runs named below (four leaves extracted, bref, pdctl and fbnet_b from their schematics, in all). The CI run of commit 54cb3bf, with all of it, took 25.5 minutes on 8 cores.

KLU. Every deck that runs no .noise asks for KLU (``.options ... klu``); noise and noise_b stay on Sparse, and ac_top switches to Sparse (``option sparse``) before its two noise analyses, since KLU gives wrong .noise results here. In hand runs of one PSRR sample of the whole IP at slow_cold, each operating point took 24 s on Sparse and 4 s on KLU, and the four of that deck were most of its time. KLU solves the same equations with another pivoting, so the Newton iterates and with them the solver's time steps differ within its tolerance (reltol 1e-4), and figures read by interpolation between time points move in their last digits. In the CI run of commit 11257d1 (a fresh clone, beside other runs of ours; KLU, the PSRR sweep cut, the held starts at 150 us), whose netlist matches 2699bbc's device for device, 958 of the 968 figures of values.csv were compared one by one, every corner, sample and case (the ten figures of the model had no value there: the thd deck no longer wrote the pins' tone, which the model reads, and writes it again since a4c36e4). 351 moved by more than their last printed digit, in sixteen rows. The largest move of each: psrr_1mhz 1.45 dB on sample 27 at slow_cold, the operating point below; crosstalk 0.014 uV at slow_cold (0.074 to 0.060 uV, a figure at the simulator's numerical floor, 300 times under its 20 uV row); baseline 0.00095 mV; pm_cmfb_b 0.0027 deg and pm_signal_b 0.0013 deg (stab_b at slow_hot, 20 dB); cm_overshoot 0.0008; thd_1mhz 0.0005 dB; gate_stress 0.21 mV; delay_match_sigma 0.0019 ps; cm_settle 0.00013 us; startup, pm_signal_32, thd32_1mhz and thd_mismatch 0.0002. The other rows, among them every gain, band edge, noise and PSRR row of the whole IP, moved by no more than their last digit.

PSRR samples. The psrr bench reads 1 MHz, so each sample sweeps 0.9 to 1.1 MHz in three points where it swept 10 kHz to 20 MHz; the nominal run keeps the sweep for the datasheet (``sweep=1``, set by the model bench). Its operating point gets a nodeset of the gates and outputs at 0.4 V, as stab_b's: in the CI run of 2699bbc the operating point of sample 27 at slow_cold and at fast_hot converged only by ngspice's transient fallback. That sample's PSRR moved from 75.18 to 73.72 dB, and its CMFB offset from -0.389 to -0.339 mV: the transient fallback ends on a point that has not quite settled, where the nodeset lets Newton's method find the operating point itself; the other 149 samples moved by at most 0.0023 dB, from KLU and from the gain read at 1 MHz itself instead of on the sweep. The later changes add devices to pdctl and bref, which moves every mismatch sample to other random draws, so from then on the samples were compared by their spread, not one by one. The 30 PSRR samples of the whole IP (psrr_1mhz_top_a and _b) run the psrr_top bench, the same circuit as ac_top with only its two 1 MHz analyses, where each sample ran ac_top's 213-point sweep and its two noise analyses, which no sample row reads.

THD. The rows of thd_mismatch (30 samples at fast_hot), thd32_1mhz and the model's two tones read 1 MHz, so their runs leave out the 0.5 MHz tone (``low_tone = 0``); the nominal thd runs keep it for the datasheet. The 1 MHz run is unchanged, and so are its figures. The 21.5 us of settling before the eight periods stay: in hand runs of the 1 MHz tone at tt and fast_hot against a 60 us record, 9.5 us of settling moved thd_dbc by 0.66 and 0.25 dB, and a tone started under a 4 us raised-cosine envelope, then 9.5 us, by 0.16 and 0.035 dB, where 21.5 us stays within 0.06 and 0.003 dB.

Start-up. The two held starts (gates and outputs at 0.7 V and at vdd) run 150 us instead of 300 us, since their row reads a settling time under 100 us and a start that has not settled by the end prints the record's length; the ramp start keeps 300 us for its kick at 150 us and the 100 us after it. The bench's steps are at most 0.1 us instead of 50 ns; the solver's own error control still takes the ramp and the kicks in fine steps. At most 0.2 us was tried first: in a hand run of the ramp start at fast_hot it moved kick_recover_us from 17.4734 to 17.4632 us and took the run from 160 to 92 s, but with the start-up fault planted the run at fast_cold stopped on a timestep too small at the reference's step at 20 us (CI run of commit ca3afc6), so the fault's judgement had an error in place of a figure. At 0.1 us that run goes through in 128 s and reads 31.72 us, and the clean run at fast_cold reads 32.2254 us against 32.2177 us at 0.2 us (hand runs of the CI run's decks). In the next CI run (commit 95189fd) the same fault's ramp start stopped the same way at tt, at 0.1 us, where a run of the same deck beside other runs had gone through: the reference's 0.1 us step at 20 us sits at the edge of what the solver takes with the CMFB tail halved. The chip's reference now rises over 1 us; hand runs of that deck with the fault planted went through at all five corners (the hot ones and tt at the 300 us record, slow_cold 67.23 us, fast_cold 31.72 us), and clean runs moved startup by 0.0002 us at fast_cold and 0.0001 us at tt (32.2256 and 38.9431 us).

Modes. The modes bench steps at most 20 ns instead of 10 ns, 25 points a period of the 2 MHz tone. Its rows read times in steps of half a microsecond and did not move at tt (startup_32 13.3111 us, wake 5.5 us, gain_switch 1 us); the gains it prints moved by up to 0.004 dB (gain_b32_db 31.9632 to 31.959 dB) and startup_pd_a_us from 2.17088 to 2.1719 us (modes bench at tt, ``signoff sim``).

Faults. Each fault rebuilds only the leaf its patch touches (``make gds-core``, ``make gds-fbnet``), not every leaf and the macro. cmfb_tail_halved is still judged by the startup row, the row it was planted for; the same patch is also judged by cm_settle on the shorter cmstep bench (cmfb_tail_halved_cm). signoff shares its -j among the faults, which run together, so ``make test`` gives it 2.5 times the cores, and the start-up fault's five runs go at once; the configurations themselves run at once, so bias, core, fbnet, inbias and lna run beside titlna's rows.
