Design review
=============

The plan was reviewed once before any design work, by reviewers who saw only the requirements and the plan and worked concrete cases by hand (DR1 to DR6). A second reading of the plan and the specification added the case R2-1. The first cut was then reviewed by measurement at its limits, at the crossings and over mismatch (FC1 to FC10), which added the corner fast_cold. The table keeps each finding in our words, the fix the design carries and the run that covers it today.

"signoff run" means ``signoff run signoff/titlna.toml`` at the five corners, with the core simulated from its Magic extraction (C only) and bias, fbnet and inbias from their schematics; its per-corner figures are in the README. "Op table" means ``make op-table`` (``doc/op_table.rst``) and "margins" means ``make margins`` (``doc/margins.rst``). The op table is a schematic run, because the extracted core has no device names to probe.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - DR1
     - The output common mode has a positive loop through Rf at DC and Cf at high frequency (outputs up, gates up, input NMOS takes more, md and the output NMOS less, outputs up again). With a weak CMFB the balance point is unstable, and a pull-up-only CMFB cannot pull the outputs down once the gates sit high.
     - blocks every row
     - Pin capacitors on each pin (20 pF at first, 10 pF since LN2); CMFB with a fast path (pair into the cmc diode, five times into the pull-ups) and a slow 1 uA OTA on cmn that drives the sinks, so the CMFB moves the outputs both ways.
     - stab bench at every corner, Tian injection at the core's boundary in series with both OTA outputs, DM and CM (signoff run): pm_cmfb 66.0 to 74.9 deg, pm_signal 61.5 to 70.6 deg. Op table: G_cmfb/G+ from 75 (slow_hot) to 103 (fast_cold). The planted fault ``cmfb_tail_halved`` (schematic and layout) fails the startup row (signoff run, faults check).
   * - DR2
     - At fast_hot vtrip falls and the output NMOS, gate at vtrip and drain 0.1 V lower on the negative peak, leaves saturation, raising HD3.
     - blocks thd_1mhz
     - NMOS at node x at a high density (gm/ID near 8.5 at tt; 1.36 um fingers at L 1 since LN4), input PMOS in weak inversion (gm/ID 22 at L 0.3, well at the head).
     - signoff run: thd_1mhz -55.5 dBc at fast_hot, -54.9 dBc worst of 30 samples there, most of it from the feedback diodes of LN2 (-66.0 dBc without them). Op table: vtrip 0.41 V and vds - vdsat 39 mV at the negative peak at fast_hot, under the plan's 50 mV since L 1 (design notes, Headroom). The margins record (-65.2 dBc at ff, 1.08 V, 125 C) was made before LN1 to LN4 and has not been run again.
   * - DR3
     - The gates reach vtrip only through Rf, with a time constant of tens of microseconds at slow_cold; with a weak CMFB the output common mode follows the gate error and misses the 100 us window.
     - blocks startup
     - CMFB range and strength as in DR1, with resting pull-up and sink currents large enough that the CMFB still holds the outputs while the gates are far off.
     - startup bench, three starts and two kicks at every corner (signoff run): worst 35.2 us at slow_cold, since the feedback diodes of LN2 also tie the gates to the outputs while the two are far apart.
   * - DR4
     - Cp does not follow from a wide weak-inversion input PMOS: its Cgd is multiplied by the gain to node x.
     - costs margin
     - 1 pF capacitor units, input PMOS at L 0.3 to keep its width down.
     - op table: Cp 5.1 to 6.4 pF per side, against the 1 pF budget, because r = 0.95 raises the gain to x. Noise (4.4 to 7.2 nV/rtHz) and gain (19.94 to 20.17 dB) still meet at every corner (signoff run). A budget miss, recorded in the design notes.
   * - DR5
     - The currents at node x did not add up, and a long md put the node-x pole too close to the loop crossover.
     - costs margin
     - 117 uA per input PMOS against 40 + 40 + 38 uA in input NMOS, md and mcc at tt (same fingers in OTA and replica); md and the output NMOS at L 0.7 at first, L 1 since LN4.
     - op table: balance at x within 0.02 uA at every corner. signoff run: pm_signal at least 61.5 deg at every corner (65.1 before the node-x devices doubled their area).
   * - DR6
     - Load and resistor lines were low: bypass and rhigh ends on each output, sense resistors that shrink at slow_hot, and one Rf counted of two.
     - cosmetic
     - sense resistors 4.4 MOhm at tt; every bench loads each output with 2 pF cap_cmim beside the real Cf, bypass and rhigh models.
     - ac and noise at slow_hot (signoff run): 24.1 MHz and 7.1 nV/rtHz.
   * - R2-1
     - The echo burst had no stated size. A harmless burst passes the echo row, while a real transmit burst lifts the gates through Cin with nothing to clamp them, and ngspice models no oxide breakdown.
     - blocks main
     - The pins accept at most 1.0 V peak differential (0.5 V per pin). The echo bench drives exactly that amplitude and prints gate_stress_v, the largest voltage across any terminal pair of any device (FC8). The project row ``gate_stress`` holds it at 1.32 V, the highest supply of the lv devices. With the transducer in balance no protection was needed; LN1 added the other connections and the gate clamp.
     - echo bench at every corner (signoff run): gate_stress 1.03 to 1.31 V over four transducer connections, echo gain 19.94 to 20.17 dB.
   * - FC1
     - At ff, 1.32 V, -40 C with passives bcs the CM loop read 55.3 deg, and 12 of 30 mismatch samples fell below 55 deg.
     - blocks pm_cmfb
     - fast_cold is a corner of every run. The CMFB keeps one fast path (pair into the cmc diode and the pull-ups) and moves its DC gain into a separate 1 uA OTA integrating on cmn, so the doublet no longer costs phase at the crossover.
     - signoff run: pm_cmfb 66.0 (fast_cold) to 74.9 deg, and 65.1 to 67.3 deg over 30 samples at fast_cold (project row pm_cmfb_mismatch).
   * - FC2
     - A CM reference step overshot about twice what the printed margin implies, from the pole-zero doublet of the fast and slow CMFB paths acting in parallel.
     - costs margin
     - The slow path's transconductance fell from about 0.3 mS to 8 to 11 uS, which puts the doublet about 30 times lower, well under the 13 to 25 MHz crossover.
     - cmstep bench, a 10 mV step in series with the sense inputs, at every corner (signoff run, project rows cm_overshoot and cm_settle): overshoot at most 2.0 %, settling to 1 % within 0.65 us.
   * - FC3
     - gain_2mhz was 19.56 dB at fast_hot with 19.5 dB in reach of mismatch and extraction, and 19.33 dB at 0.5 MHz there.
     - blocks gain_2mhz once extracted
     - A trim unit of about 0.46 pF on each Cin centres the gain, and Rf grew from 710 to 850 um (1360 um since LN4), which lowers the high-pass corner to 77 kHz at fast_hot.
     - signoff run: gain_2mhz 19.94 to 20.17 dB; project rows gain_band and gain_band_peak hold 19.85 to 20.21 dB from 0.5 to 5 MHz. Margins (before LN1 to LN4): 100 samples at fast_hot and slow_cold, sigma 0.016 dB.
   * - FC4
     - THD at fast_hot reached -48.8 dBc over 30 samples, with 1.3 mV of output headroom in one sample.
     - costs margin
     - The NMOS at node x run at a higher density, which lifts vtrip at fast_hot to 0.41 V.
     - op table: vds - vdsat at the negative peak 39 mV at fast_hot (52 mV at L 0.7). signoff run: thd_1mhz -55.5 dBc at fast_hot and -54.9 dBc worst of 30 samples (project row thd_mismatch), with the feedback diodes of LN2. The price is the head's headroom at slow_cold (LN3).
   * - FC5
     - Every start was symmetric, so a latch of the cross-coupled pair could never show.
     - hides a failure mode
     - The startup bench kicks the gates differentially (5 uA for 2 us) during the ramp and after settling, and its figure counts the differential output as well as the common mode.
     - signoff run: startup at most 35.2 us (slow_cold), kick recovery included.
   * - FC6
     - PSRR and noise were arithmetic inside the decks, so a factor of 2 or a missing A_dm passed unnoticed.
     - hides a wrong figure
     - The psrr, noise and echo benches write raw files, and their post scripts compute every judged figure with titlna.measure.
     - unit tests (make unit); the post scripts in every signoff run.
   * - FC7
     - The noise row did not say where it was referred.
     - ambiguous figure
     - The row is referred to the input pins, as the gain row is, and the density referred to the transducer's source is printed beside it.
     - noise bench: 5.48 nV/rtHz at the pins and 8.87 nV/rtHz at the source at tt.
   * - FC8
     - gate_stress covered only the input devices and missed a cascode drain-to-bulk pair at 1.28 V.
     - incomplete figure
     - The echo post script reads every MOS device of the run's netlist (the extracted core included) and takes the largest voltage across any terminal pair.
     - signoff run: gate_stress at most 1.31 V (fast_hot, driver on inp), limit 1.32 V.
   * - FC9
     - The stab, startup and op benches built their own top level from ota, cmfb and replica, so they would never see the drawn core.
     - blocks the extracted sign-off
     - core has senp and senn apart from outp and outn, lna ties them, and every bench instantiates core or lna.
     - signoff run on the extracted core at every corner.
   * - FC10
     - The distortion tests carried only HD2 and HD3.
     - hides a wrong figure
     - A test tone carries HD4 and HD5 of known size, in both orders.
     - unit tests (make unit).

The model was then read against the transistors of the same runs (M1 to M4). "Model bench" means ``signoff sim signoff/titlna.toml model --corner CORNER`` or the model row of the signoff run, both with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - M1
     - A model fitted on a different netlist or corner than the transistors it is compared with would agree by luck.
     - hides a wrong figure
     - The model bench runs its block decks and the transistor ac deck through signoff's own header and netlist in one run folder, and every block result is dated against its deck.
     - model bench: gain_error_db 0.012 to 0.025 dB over the five corners (limit 0.3 dB).
   * - M2
     - The two-pole A(s) fitted from 0.1 to 20 MHz misses the third pole and the gate admittance's real part above the band.
     - figure off outside the band
     - None in the model. The model's f_high is printed beside the transistors' and the datasheet states both.
     - model bench: f_high 21.8 to 40.2 MHz (model) against 23.6 to 44.9 MHz (transistors), 7 to 11 % low.
   * - M3
     - A cubic fitted at 400 and 800 mVpp cannot clip, so its THD above 800 mVpp is an extrapolation.
     - figure off outside the fit
     - THD against amplitude is also swept on transistors up to clipping, and the record states where the two part.
     - the dynamic-range record (``make dynamic-range``): THD reaches -45 dBc at 0.92 to 1.67 Vpp on transistors against 1.41 to 4.18 Vpp for the cubic. The model is within 3 dB up to 0.80 to 0.99 Vpp at tt, slow_hot and fast_cold.
   * - M4
     - A model whose Cin came from a table would not move under a slip in the feedback network.
     - hides a fault
     - Cin, Cf and Rf are read from an AC run of the feedback network at the corner. The planted fault cin_unit_missing dropped one Cin unit a side; with the doubled Cin it is cf_trim_size, the Cf units drawn at the trim size in layout and schematic.
     - ``make model-fault``: the model's Cf and gain follow the fault (doc/model_fault.rst), and signoff catches it on gain_2mhz.

The drawn core and the model were then reviewed by measurement on the extracted core with other transducer connections, drivers and supply steps, and the README's main job was run in a fresh clone (LN1 to LN6). "Echo bench" means ``signoff sim signoff/titlna.toml echo --corner CORNER``, which runs every connection (0 transducer floating in balance, 1 inn on the board's ground, 2 square driver on both pins, 3 square driver on inp alone).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - LN1
     - With one transducer terminal on ground, or a square driver at the pins, the pins carry up to 0.5 V of common mode beside the 1.0 V burst. Cin passes about 0.8 of both to a gate once the loop clips, and gp reached 1.39 V at slow_cold.
     - blocks gate_stress
     - A diode-connected NMOS pair between gp and gn (5 um at L 0.13) shares a gate's excess with the other gate. It is off while the loop holds the gates together.
     - signoff run, project row gate_stress at every corner and connection: 1.03 to 1.31 V. Above 1.29 V the figure is set by an output at the rail against vdd at the fast corners. The burst row holds the pins at 1.026 to 1.040 V.
   * - LN2
     - After a driver is released, charge on C0 drains only through the pin bias, and the echo took 14.3 us to come back within 0.5 dB at slow_cold. With the gate clamp it took more than 24 us, because the clamp's charge stays on the gates until Rf returns it.
     - costs margin
     - Pin bias 2 kOhm and pin capacitors 10 pF. Long diode-connected NMOS across each Rf (0.5 um at L 4) pull each gate back to its output once the two are about 0.4 V apart, which also ties the gates to the outputs at power-up.
     - signoff run, project row recovery (driven connections): 6.0 to 9.0 us (9.0 us at slow_cold, bridge), limit 10 us. cm_overshoot at most 2.0 % and pm_cmfb_mismatch at least 65.1 deg with the smaller pin capacitors. THD at fast_hot falls to -55.5 dBc from -66.0 dBc (design notes).
   * - LN3
     - At slow_cold the head ran in triode (vds 90 mV against vdsat 99 mV), the CMFB tails kept 1 and -16 mV and at slow_hot the cascode -11 mV. The worst PSRR sample lost 14 dB.
     - costs margin
     - CMFB tails twice as wide, a cascode bias diode at W/L 1, and node-x devices at L 1 (vtrip 0.506 V at slow_cold, under the plan's 0.52 V). Three attempts are in the design notes (Headroom).
     - op table: pull-ups and cascodes keep 73 mV or more and every device 50 mV or more at four corners, but at slow_cold the head keeps 12 mV, the CMFB tail 30 mV and the slow-path tail 11 mV. Open in signoff/pending (headroom). signoff run, project row psrr_1mhz_margin: worst of 150 samples 65.3 dB (slow_cold), limit 65 dB.
   * - LN4
     - The input noise at 0.5 MHz reached 11.33 nV/rtHz at fast_hot from flicker at node x and Rf, over the 10 nV/rtHz of the main figure.
     - against the main figure
     - Node-x NMOS at twice the gate area, and Rf 1.6 times longer, as far as the 20 kHz floor of bw_low at slow_cold allows now that start-up no longer waits on Rf. The gate clamp of LN1 adds noise of its own.
     - signoff run, project row noise_band: 6.4 to 10.0 nV/rtHz, and 11.23 nV/rtHz at fast_hot after three attempts (design notes, In-band noise). Open in signoff/pending. noise_2mhz 4.4 to 7.2 nV/rtHz (7.4 before). The noise bench prints the noise integrated from 0.5 to 5 MHz and the SNR of a 2 mV echo (15.6 uVrms and 39.1 dB at fast_hot).
   * - LN5
     - The echo burst was a source inside the motional arm only, the echo gain was read at one delay, the burst at the pins was held by nothing, and thd_post.py did not check that its raw file was new.
     - hides a failure
     - The echo bench takes a connection parameter (floating, grounded, bridge driver, single-ended driver; 50 Ohm and 10 ns edges, released with one pin high). It runs the burst alone and the burst with an echo from its end, and the post script reads the echo through the recovering amplifier as the difference of the two and prints its gain against the delay. thd_post.py dates its raw file against the deck.
     - signoff run: project rows burst, recovery and gate_stress over the connections. Unit tests (make unit): the echo measurement on known signals, the echo post script on a case deck with a known recovery, and a stale thd raw file.
   * - LN6
     - ``make echo`` in a fresh clone failed, because the echo bench needs build/gds/core.gds.
     - blocks the main job
     - ``make echo`` and ``make plots`` build the venv and the layout first.
     - ``make echo`` in a fresh clone with an empty HOME (closing run of this change).

That design was reviewed by measurement once more, on the noise across the band at the two-channel current and on the gate clamp, the feedback diodes, the pins and the headroom (TC1 to TC7), and the revised plan was then worked by hand (PR1 to PR4). TC4 and TC5 were fixed afterwards by resizing the channel for two channels' power (design notes, Two channels' power), and on that design the rows behind TC1 to TC3 still hold (signoff run of commit 28804c4: baseline at most 4.67 mV, recovery 5 us, gate_stress at most 1.3195 V, thd_mismatch at worst -66.78 dBc). "Echo bench" means ``signoff sim signoff/titlna.toml echo --corner CORNER``, which now runs five connections (0 to 3 as above, the drivers damping the pins for 4.5 us after their last edge, and 4, the bridge driver with blank held low). Every figure below is on the extracted core with bias, fbnet and inbias from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - TC1
     - After a driven burst the output's one-period mean stayed far off zero long after the echo gain was back: 648 mV at 10 us after release and 409 mV at 15 us (slow_cold, bridge, burst alone), against 20 mV for a 2 mV echo. The gates carried the clamp's charge back through Rf with the high-pass time constant.
     - blocks the echo after a driven burst
     - Input blank: while it is high a 5/0.13 um NMOS per side ties each gate to its output, through a two-inverter buffer on its own supply 11 to 18 mV under vdd. The driver damps the pins for 4.5 us after its last edge; blank is high from 0.2 us after that edge to the end of the damping.
     - Echo bench, every corner, project row baseline (connections 2 and 3, at most 20 mV): 0.85 to 4.26 mV, worst at slow_cold, bridge. Project row recovery, now at most 6 us: 5 us at every corner.
   * - TC2
     - The diodes across Rf conducted at the signal and cost THD at fast_hot (-56.5 against -67.0 dBc at 1 MHz and 400 mVpp, -50.4 against -67.2 dBc at 0.5 MHz).
     - costs margin
     - The diodes are gone; the blank switch of TC1 does their work after a transmit, and the gate clamp alone guards a burst without blank.
     - ``signoff sim signoff/titlna.toml thd --corner fast_hot``: THD -66.0 dBc at 1 MHz and -66.2 dBc at 0.5 MHz without mismatch. CI run of commit 34a7ad4: project row thd_mismatch, now at most -60 dBc on its 30 samples at fast_hot, worst sample -63.85 dBc; thd_1mhz -65.99 dBc at fast_hot. The thd bench prints THD at 0.5 MHz (thd_500k_dbc): -66.19 dBc at fast_hot, -64.22 dBc worst of the 30 samples.
   * - TC3
     - The benches had no pad diodes, and a pin went to -1.03 V with one transducer terminal on the board's ground.
     - hides a failure mode
     - The shared fixture puts the kit's diodevdd_2kv and diodevss_2kv on each pin behind a 0 V source that reads the pad current; the pins' model block run carries them too.
     - Echo bench, every corner: the pad current peaks at 0.94 to 1.69 mA in connection 1 and at 1 to 7 uA in the others (pad_current_ma). The datasheet states the first.
   * - TC4
     - Headroom at slow_cold (head 12 mV, CMFB tail 30 mV and slow-path tail 11 mV over vdsat) and the output NMOS at fast_hot (39 mV), which the pending entry left out.
     - costs margin
     - The head's bias leg is a Widlar leg in weak inversion with rppd and a part of rhigh, whose current is nearly proportional to absolute temperature: the head carries 99 uA at slow_cold, 163 uA at tt and 240 to 277 uA at the hot corners, and vtrip spans 0.39 to 0.50 V. The fast CMFB pair is twice as wide and the slow pair four times. The output NMOS is at L 0.6, a shorter channel than md's L 1. Each cascode sits in its own n-well on its source, and the cascode bias diode is at W/L 1.5.
     - ``make op-table`` (doc/op_table.rst, schematic): at least 67 mV on the head (slow_hot), 105 and 114 mV on the two CMFB tails (slow_cold), 56 mV on the pull-ups (fast_cold), 81 mV on the cascodes (slow_hot) and 54 mV on the output NMOS at the negative peak (fast_hot). The headroom entry left signoff/pending. psrr_1mhz_margin at worst 67.06 dB (slow_cold, signoff run of commit 28804c4).
   * - TC5
     - noise_band at fast_hot, 0.5 MHz: input PMOS 43 % of the noise power, node x 15 %, Rf 15 %, gate clamp 13 %.
     - against the main figure
     - Cin and Cf twice as large (twenty 1 pF units and two trims, two units) with Rf halved; the input PMOS at twice the gate area at the same W/L (550.4/0.43 um) and the pull-ups too (L 0.71); the gate clamp at 12 um, so gate_stress holds with the larger Cin; the channel's current down from the head's fall toward cold and from the pull-ups and sinks (four fingers of the cmc diode instead of five), never from the input pair at the hot corners (139 uA a side at fast_hot against 126). The clamp and the blank switch in its off state count in the noise bench like every other device.
     - Signoff run of commit 28804c4 (core extracted): noise_band 6.15 to 9.30 nV/rtHz, the worst at fast_hot, where the clamp carries 17 % of the noise power at 0.5 MHz, Rf 11 % and the blank switches under 0.01 %. Project row power_channel (at most 0.48 mW at tt): 0.425 mW. The noise_band entry left signoff/pending.
   * - TC6
     - The locked limits of bias, fbnet, inbias and lna were in no configuration and not in signoff/pending.
     - hides an open item
     - Each stands in signoff/pending under its own key with no colon, until its block is drawn and its configuration includes it.
     - The pending list that CI prints.
   * - TC7
     - The burst row read the pins only until release, while the pins' largest differential came 0.27 us after it (1.60 V for the bridge).
     - hides a figure
     - The damped driver of TC1 ends the swing after the last edge; the burst row's text says that it reads up to release, and the echo bench prints the pins' peak over the whole record (pin_peak_v).
     - Echo bench, every corner: pin_peak_v equals burst_pin_v in every connection (1.027 to 1.269 V), so the damped pins no longer swing past the burst.
   * - PR1
     - Whatever the pins still ring when blank falls is held on Cin and appears up to ten times at the output, decaying with Rf and Cf. After 3 us of damping the pins ring at about 15 mV, worth up to 50 mV of baseline.
     - blocks the baseline row
     - Damping and blank for five ring-down constants of the damped arm (4.5 us); the echo gain is judged about 1 us after blank falls.
     - Baseline and recovery rows as in TC1. Outside CI the end of the damping and blank's fall were moved by up to 3/8 of a period on a copy of the echo bench (slow_cold, bridge): baseline 4.26 to 11.88 mV, recovery 5 to 5.5 us (design notes, Blank after transmit). With the transducer floating and undamped (connections 0 and 1) the baseline reads 22 to 109 mV, which is why blank is specified for a damped transmit.
   * - PR2
     - A driver edge pulls the gate nets below vss, so a blank switch with its gate at vdd during an edge would see 1.36 to 1.50 V.
     - blocks gate_stress
     - Blank rises only once the pins have settled after the last edge and falls when the damping ends, never during an edge.
     - Project row gate_stress over connections 0 to 4, the switches and their buffer included: 1.079 to 1.3194 V. In connection 4 the switches stay off through every edge, at most 1.311 V.
   * - PR3
     - In the two-channel top a power-down hold of one NMOS on each gate net leaks 239 nA at fast_hot when off, 5.6 nV/rtHz at 0.5 MHz through the doubled Cin, which would put noise_band near 11.1 nV/rtHz and set the gates 0.23 V under the output common mode through Rf (the reviewer's one-device runs).
     - blocks noise_band in the two-channel top
     - The hold in pdctl is two 80/0.13 um NMOS in series a side, the middle node tied to the channel's own output while the channel is up.
     - The channel benches of channel A carry pdctl around lna, so noise_band, noise_2mhz and the gain rows count the hold with the clamp and the blank switch (signoff run). The noise bench is not yet run with channel B present.
   * - PR4
     - A power-down hold with its gate at vdd sees 1.322 to 1.336 V when a driver edge takes the gate net under vss at fast_hot.
     - blocks gate_stress in power-down
     - The hold's gate is driven from vdl, one PMOS diode under vdd, as every gate of pdctl.
     - echo_top bench, case 2 (the largest burst from a bridge driver on channel B's pins while pd_b is high): the largest device voltage stayed at the pins' own 1.3195 V at fast_hot until the wake-up (design notes, Two channels and their modes).

The plan for the modes was reviewed by hand before they were built (MD1 to MD5). "Modes bench", "echo_top bench", "crosstalk bench" and the channel-B benches mean ``signoff sim signoff/titlna.toml BENCH --corner CORNER``, with the four drawn leaves extracted and bref, pdctl and fbnet_b from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - MD1
     - pd_a pulling shared bias lines to vdd takes channel B down with A, and a switched copy of a shared line rails B for 80 ns when A wakes.
     - blocks one channel receiving while the other sleeps
     - bref gives each channel its own 10 uA PMOS leg into that channel's own bias generator, and pd acts only on its own leg and lines.
     - echo_top bench, case 1 (pd_a high at 8 us and low at 20 us while B receives a 2 mV echo at 32 dB): B's echo gain is held by echo_top_gain at slow_cold and fast_hot. Crosstalk bench: 0.06 uV referred to B's pins at tt. ac_top bench: each channel's gain, band edges and noise at every corner and PSRR over 30 samples at slow_cold with the other channel on, against the specification's limits.
   * - MD2
     - Two channels of today's 453 uA on one reference would draw 1.05 mW, and 8 MHz at 32 dB needs about twice the GBW.
     - blocks power
     - The channel was brought to 0.425 mW first (Two channels' power); channel B at 32 dB is held to 5 MHz. At 32 dB the feedback factor is about 1/55 against 1/14 at 20 dB (by hand, from Cin, Cf and a Cp of about 10 pF in the model bench), 12 dB less loop gain, so 8 MHz would need about four times the GBW of the 20 dB channel; channel B's upper edge at 32 dB reads 7.7 to 13.2 MHz (ac_b at the five corners).
     - power (1.0 mW) and power_budget (0.95 mW) on the whole IP, both channels on (startup bench, tt); modes bench at tt: 0.877 mW with B at 32 dB. bw_high_32 at every corner (ac_b).
   * - MD3
     - Start-up time times bw_low is about 3,000 us kHz, so a longer Rf costs start-up.
     - blocks noise_band or startup
     - A release reset: a timer fed from the channel's bias holds the blank switches on for about 6 us after pd falls and after power-up.
     - startup_32 (modes bench): 13.3 us from the ramp and 2.2 us from power-down at tt, 14.5 and 2.3 us at slow_cold. The startup row, now on the two-channel IP with the reset: 38.9 us at tt.
   * - MD4
     - A 40 um gate-side Cf switch reads 1.2 to 1.5 kOhm at slow_cold and costs pm_signal 9 deg; an output-side switch changes 50 times over the swing.
     - costs pm_signal, blocks THD on the output side
     - 100/0.13 um NMOS switches on the gate side with a PMOS beside each, driven from a rail under vdd (design notes, Channel B at 20 and 32 dB).
     - pm_signal_32 and pm_signal_b at every corner (stab_b), thd32_1mhz at every corner (thd_b).
   * - MD5
     - With the gates tied to the outputs while down, a 1.0 V burst couples through Cin and takes the node under vss.
     - blocks gate_stress
     - The gates are held at vss through the series hold while down, and tied to the outputs only by the release reset.
     - echo_top bench, case 2, held by gate_stress_top and echo_top_gain at slow_cold and fast_hot. gate_stress_top stood in signoff/pending at 1.3203 V for the wake-up in case 1 at fast_hot until the fixes of MO2 and MS2 (1.31993 V); case 2 reads 1.3196 V there and both cases 1.089 V at slow_cold, with echo_top_gain 31.67 to 31.91 dB.


The modes were then reviewed by measurement on the two-channel IP (MO1 to MO4), and the plan for making them safe by hand and by the run times of a CI run (MS1 to MS4); MS3 and MS4 stand with the drawing of the remaining blocks. "CI run" means ``bash .ci/run`` in a fresh clone with an empty HOME and nothing else running, on 8 cores; its log prints each configuration's time. "echo_top bench" and "wake bench" mean ``signoff sim signoff/titlna.toml BENCH --corner CORNER``, with the four drawn leaves extracted and bref, pdctl and fbnet_b from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - MS1
     - The CI run of commit 2699bbc took 6,747 s on 8 cores, against CI's limit of 120 minutes and its aim of 30: titlna's rows held 106 transient runs and 150 PSRR samples on ngspice's Sparse solver, about 45,000 CPU-seconds, and its four faults rebuilt every leaf and took 29 minutes.
     - breaks the 30-minute CI budget
     - KLU on every deck, with Sparse kept for .noise (the noise benches, and the noise analyses of ac_top, which switches solver before them); the faults rebuild only the leaf their patch touches; what no figure reads is left out: the 0.5 MHz tone in the runs of thd_mismatch, thd32_1mhz and the model, the 10 kHz to 20 MHz sweep of each PSRR sample, startup's held starts past 150 us, the steps finer than 0.2 us in the startup bench, the sweeps and noise analyses in the 30 PSRR samples of the whole IP, which run the lean psrr_top bench; the psrr bench gets a nodeset; ``make test`` prints each configuration's time. Every row, sample count, corner, case and fault stays (design notes, Regression time).
     - CI run of commit 54cb3bf: 25.5 minutes on 8 cores, titlna 1,486 s (its rows 1,357 s, its four faults 129 s, the other configurations beside it), against 6,747 s for 2699bbc; every row, sample count, corner, case and fault kept.
   * - MO1
     - Both channels waking together from the operating point of a long power-down, fast_hot, B at 32 dB, a PMOS-mirror reference: 1.3253 V, first bref's pin switch as the open pin falls from 1.319 V and kicks refoff to -5.5 mV, then both output cascodes. No bench measured device voltage during that wake.
     - blocks gate_stress in the modes
     - refoff gets 0.4 pF to vss; the wake bench runs that case, with gate_stress_wake and wake_long at fast_hot and slow_cold.
     - wake bench: 1.3230 V at fast_hot, set now by va inside the bias generators as vbtail leaves vdd, and 1.1596 V at slow_cold; wake_long 5 to 6 us. gate_stress_wake stands in signoff/pending (design notes, The modes made safe).
   * - MO2
     - gate_stress_top is set by channel A's output cascode 4 ns after pd_a falls: the hold's fast opening kicks its middle node to -96 mV, and the release reset passes the kick to outp_a.
     - keeps a row unmet
     - The hold's driver NMOS is 0.3/2 um, so the hold opens slowly.
     - echo_top bench, both cases at fast_hot and slow_cold: gate_stress_top at most 1.31993 V, met.
   * - MO3
     - 8.81 of the 11.50 uA of power-down current at fast_hot is the Widlar NMOS of the two bias generators, its drain on vbhead held at vdd.
     - costs power-down current
     - Not in the product yet: a foot switch gated by iref cut the generator's leak to 0.096 uA (pd_current 2.68 uA at fast_hot), but with it and the pulls' slower release, power-down entry took the replica's head node under vss (design notes, The modes made safe).
     - modes bench: pd_current_corners, printed, stays near 11.5 uA at fast_hot; pd_current holds at tt.
   * - MS2
     - echo_top case 1, fast_hot, with the slow hold release of MO2: 1.32007 V at pd_a's rise, pdb undershooting 1.7 mV while the first gate sits on the pd pin at 1.3198 V.
     - keeps a row unmet
     - pd enters pdctl and bref through 25 kOhm into 0.2 pF, as blank does.
     - echo_top bench, case 1 at fast_hot: 1.31993 V, pdb at 1.31993 V from vdd.
   * - MO4
     - Channel A's PSRR figures omit the drawn lna's wiring, which couples vdd more into gn than gp; gate_stress_wake assumes an iref pin without capacitance.
     - misleads a user
     - Stated in the datasheet, README and signoff/pending; transducer named.
     - None run.
