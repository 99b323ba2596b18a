Design review
=============

The plan was reviewed once before any design work, by reviewers who saw only the requirements and the plan and worked concrete cases by hand. A second reading of the plan and the specification added the case R2-1. The table keeps each finding in our words, the fix the design carries and the run that covers it today. All figures are from the schematic. "Op table" means ``make op-table``, recorded in ``doc/op_table.rst``, and "signoff run" means ``signoff run signoff/titlna.toml``, whose per-corner figures are in the README.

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
     - 20 pF cap_cmim on each pin; NMOS at node x at gm/ID 11; CMFB with a high-gain path (pair into a mirror, cmn drives the sinks) and a fast path (pair into the cmc diode, four times into the pull-ups); sinks of W/L 2 that outpull the largest pull-up.
     - stab bench at all corners, Tian injection in series with both OTA outputs, DM and CM: pm_cmfb 59.7 to 63.7 deg, pm_signal 67.4 to 75.2 deg. Op table: G_cmfb/G+ from 20.9 (fast_hot) to 28.6 (tt). Planted fault ``cmfb_tail_halved`` fails the startup row at every corner (signoff run, faults check passed).
   * - DR2
     - At fast_hot vtrip falls and the output NMOS, gate at vtrip and drain 0.1 V lower on the negative peak, leaves saturation, raising HD3.
     - blocks thd_1mhz
     - NMOS at node x at gm/ID 11 at L 0.7, input PMOS in weak inversion (gm/ID 22 at L 0.3, well at the head).
     - thd at every corner (signoff run): -50.2 dBc at fast_hot, -76.8 to -90.1 dBc elsewhere. Op table: vtrip 0.323 V at fast_hot, inside the 0.30 V floor, but vds - vdsat at the negative peak is 9 mV there against the 50 mV budget, so this finding is open (pending ``out_headroom_fast_hot``). The ff, 1.08 V, 125 C crossing and the worst-offset sample have not been run (pending ``crossings``, ``thd_worst_offset``).
   * - DR3
     - The gates reach vtrip only through Rf, with a time constant of tens of microseconds at slow_cold; with a weak CMFB the output common mode follows the gate error and misses the 100 us window.
     - blocks startup
     - CMFB range and strength as in DR1, with a resting sink current large enough that the high-gain path still holds the outputs while the gates are far off.
     - startup bench, three starts at every corner (signoff run): worst 63.7 us at slow_cold from the supply ramp; release from 0.7 V and from the supply settles in at most 38.3 us.
   * - DR4
     - Cp does not follow from a wide weak-inversion input PMOS: its Cgd is multiplied by the gain to node x.
     - costs margin
     - 1 pF capacitor units, input PMOS at L 0.3 to keep its width down.
     - op bench prints Cp from the gate current at 2 MHz: 4.2 to 5.3 pF per side, against the 1 pF budget, because r = 0.95 raises the gain to x. Noise (4.5 to 7.1 nV/rtHz) and gain (19.56 to 19.81 dB) still meet at every corner. Open as a budget miss, recorded in the design notes.
   * - DR5
     - The currents at node x did not add up, and a long md put the node-x pole too close to the loop crossover.
     - costs margin
     - 120 uA per input PMOS against 41 + 40 + 38 uA in input NMOS, md and mcc (same fingers in OTA and replica); md and the output NMOS at L 0.7.
     - op table: balance at x within 0.02 uA at every corner. stab: pm_signal at least 67.4 deg at every corner.
   * - DR6
     - Load and resistor lines were low: bypass and rhigh ends on each output, sense resistors that shrink at slow_hot, and one Rf counted of two.
     - cosmetic
     - sense resistors 4.4 MOhm at tt; every bench loads each output with 2 pF cap_cmim beside the real Cf, bypass and rhigh models.
     - ac and noise at slow_hot (signoff run): 30.2 MHz and 7.04 nV/rtHz.
   * - R2-1
     - The echo burst had no stated size. A harmless burst passes the echo row, while a real transmit burst lifts the gates through Cin with nothing to clamp them, and ngspice models no oxide breakdown.
     - blocks main
     - The pins accept at most 1.0 V peak differential (0.5 V per pin). The echo bench drives exactly that amplitude and prints gate_stress_v, the largest voltage across any terminal pair of the input devices. The project row ``gate_stress`` holds it at 1.32 V, the highest supply of the lv devices. No protection is needed at that amplitude.
     - echo bench at every corner (signoff run): gate_stress 0.75 to 0.86 V, echo gain 19.55 to 19.80 dB.
