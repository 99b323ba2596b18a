# titlna

titlna is a fully differential receive LNA for a 2 MHz ultrasonic time-of-flight flow meter on IHP SG13G2, built from sg13_lv devices only. It sits on the 1.2 V supply that the chip's digital logic also uses (1.08 to 1.32 V, −40 to 125 °C). The transducer drives two input capacitors of about 20.9 pF, an inverter-based current-mirror OTA with cross-coupled gain boost holds its gates at virtual ground, and 2 pF feedback capacitors set the gain of 20 dB. rhigh resistors across the feedback capacitors give the DC path and a high-pass corner at 35 kHz (ac bench, tt, extracted core), so the amplifier recovers quickly after each transmit burst. While the input `blank` is high, as the chip's logic raises it after transmit, a switch on each side ties each gate to its output, which empties the feedback capacitors and holds the gates together.

Every analog block is in transistors. The blocks of one channel are drawn: four leaves (the core of OTA, CMFB and replica, the feedback network, the pin bias and the bias generator) are drawn by klayout.db scripts, each DRC and LVS clean, every titlna row below is simulated with all four extracted at five corners, and the macro lna, assembled from them with a LEF abstract, is signed off as one extracted cell. The blocks that the two-channel top adds (the shared reference bref, the power-down block pdctl and channel B's feedback network fbnet_b) and the two-channel macro are simulated from their schematics and not drawn yet. A Python model (`titlna/model/`), fitted at each corner from block runs on the same netlists, runs the records that are too long for transistors. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 transducer ─┬─ inp ──┤Cin├──┬── gp ──►┌─────────────┐ outp ─┬──► ADC (2 pF)
 (BVD model) │        inbias │  ┌┤Cf├┐ │ ota         │       │
             │               │  ├┤Rf├┤ │             │       │
             │               │  └─sw─┘ │             │       │
             └─ inn ──┤Cin├──┴── gn ──►│ inverters,  │ outn ─┴──► ADC (2 pF)
                    (the same network) │ head, boost │◄─ cmc, cmn ─ cmfb ◄─ vtrip ◄─ replica
                                       └─────────────┘
   blank ──► two inverters ──► rst, the gate of each switch sw (gate to output while blank is high)
   iref 10 uA ──► bias ──► vbhead, vbpc, vbtail
```

One channel (lna) has these pins; the two-channel top's are under "Two channels and their modes".

| pin | direction | what it is |
|---|---|---|
| inp, inn | input | transducer, through the on-chip Cin; 2 kOhm and 10 pF to vss each (inbias); the chip's pad diodes sit on them |
| outp, outn | output | differential output into the ADC's 2 pF sampling load each, common mode at the replica's trip point |
| blank | input | vdd logic level, high from about 0.2 us after a transmit driver's last edge until its damping of the pins ends; low otherwise |
| iref | input | 10 uA reference current |
| vdd, vss | supply | 1.2 V shared with the digital logic, and ground |

## Two channels and their modes

The top level `titlna` (spice/titlna.spice) holds two channels on one reference: channel A (`lna`, 20 dB) and channel B (`lna_b`, 20 dB or 32 dB), each with its own power-down block `pdctl`, and the shared reference `bref`. bref takes the 10 uA reference once and gives each channel its own PMOS leg into that channel's bias generator, so one channel can sleep while the other receives; with both channels down it opens the reference pin. Channel B's feedback network `fbnet_b` switches part of Cf with 100/0.13 um NMOS switches on the gate side and shorts half of a doubled Rf, so the high-pass corner stays inside 20 to 200 kHz at both gains; its switch drivers run from a rail held under vdd. While a channel is down, pdctl pulls its bias lines to vdd, cuts the blank buffer's supply and holds each gate at vss through two 80/0.13 um NMOS in series, whose middle node sits on the channel's own output while it is up. On release, and at power-up, a timer fed from the channel's bias holds the blank switches on for about 6 us at tt (a hand estimate from its 3 pF, 0.25 uA and trip), so the gates start on the outputs instead of creeping in through Rf. Every gate of pdctl and bref runs from a rail one PMOS diode under vdd, because an edge that overshoots vdd by a millivolt would break the 1.32 V limit on device voltages at the fast corners.

```
 inp_a, inn_a ──► lna   (A, 20 dB) ──► outp_a, outn_a       pd_a, blank_a ──► pdctl A ──► gates, bias lines, blank of A
 inp_b, inn_b ──► lna_b (B, 20/32) ──► outp_b, outn_b       pd_b, blank_b ──► pdctl B ──► gates, bias lines, blank of B
 iref ──► bref ──► one 10 uA leg each (opened by its pd)     g32_b ──► fbnet_b's switch drivers
```

| pin | direction | what it is |
|---|---|---|
| inp_a, inn_a, outp_a, outn_a | analog | channel A, 20 dB |
| inp_b, inn_b, outp_b, outn_b | analog | channel B, 20 dB or 32 dB |
| g32_b | input, vdd levels | channel B at 32 dB while high |
| pd_a, pd_b | input, vdd levels | power a channel down while high; the reference goes down with both |
| blank_a, blank_b | input, vdd levels | blank of each channel, as in the table above |
| iref | input | 10 uA reference current |
| vdd, vss | supply | as above |

| mode | pd_a | pd_b | g32_b | supply current at tt |
|---|---|---|---|---|
| both channels on, B at 20 dB | 0 | 0 | 0 | 731 uA |
| both channels on, B at 32 dB | 0 | 0 | 1 | 731 uA |
| channel A on, B down | 0 | 1 | x | 375 uA |
| channel A down, B on | 1 | 0 | 0 | 378 uA |
| both channels down | 1 | 1 | x | 0.38 uA |

The currents come from operating points of the whole IP (`signoff sim signoff/titlna.toml supply_modes --corner tt`, schematics of bref, pdctl and fbnet_b, the drawn leaves extracted), the chip's reference included. The modes bench's transient at tt reads 0.877 mW with both channels on and B at 32 dB, and 0.45 uA with both down. Both down at fast_hot reads 11.5 uA (pd_current_corners, printed), which is leakage at 125 C.

The rows of the modes are project rows in `signoff/titlna.toml`: start-up of channel B at 32 dB from the supply ramp and from power-down (modes bench), the wake-up and gain-switch times, the power-down current, crosstalk from a burst on channel A into channel B, and the 32 dB rows of channel B alone (ac_b, noise_b, stab_b, thd_b, echo_b). The echo_top bench runs channel B receiving while pd_a toggles, and the largest burst on channel B's pins while it is down. The power row of the specification and the start-up row now measure the whole two-channel IP (startup bench), with channel A built from its parts so that the bench's holds reach its core. Channel B's feedback network, bref, pdctl and the two-channel macro are not drawn yet: they are simulated from their schematics, with the four drawn leaves extracted. The macro lna brings its gates, bias lines and the blank buffer's supply out as pins for pdctl. The channel benches of channel A (ac, noise, thd, psrr, echo, stab, cmstep, op) carry channel A's pdctl around lna, but neither channel B nor bref; the channel-B benches carry neither pdctl nor channel A. The ac_top bench runs the specification's gain, band-edge, noise and PSRR rows on each channel of the whole two-channel IP with the other channel on, and the delay bench prints the difference of the two channels' group delays at 2 MHz over 30 fixed-seed samples (rows delay_match, delay_match_sigma and delay_match_corners, printed without a limit). What stands open is listed in `signoff/pending`.

## Blocks

| block | file | ports | what it does |
|---|---|---|---|
| ota | spice/ota.spice | gp gn outp outn cmc cmn vbhead vbpc vdd vss | two input inverters under one PMOS head, diode md and cross-coupled mcc (r = 0.95) at node x, all at L 1, output NMOS at W/L 0.75 of md and L 0.6, cascoded pull-ups on cmc (each cascode in its own n-well on its source) and sinks on cmn |
| cmfb | spice/cmfb.spice | senp senn vtrip cmc cmn vbtail vdd vss | 4.4 MOhm rhigh sense with bypass, a 1:2 PMOS pair against vtrip driving the pull-ups through the cmc diode (the fast path), and a 1 uA OTA integrating on cmn that drives the sinks (the slow path) |
| replica | spice/replica.spice | vtrip vbhead vdd vss | a quarter of one input half with its gate on its own node x, which sets vtrip |
| bias | spice/bias.spice | iref vbhead vbpc vbtail vdd vss | self-cascoded NMOS mirrors from the 10 uA reference for the CMFB tails and the cascode gate, and a Widlar leg in weak inversion for the head, whose current falls toward cold (nearly proportional to absolute temperature) |
| fbnet | spice/fbnet.spice | inp inn gp gn outp outn blank vdd vss | Cin twenty 1 pF cap_cmim units and two trim units, Cf two units, Rf rhigh 2.2 MOhm, a 12/0.13 um diode-connected NMOS clamp pair between the gates, and a 5/0.13 um blank switch per side from gate to output, driven by two inverters on their own supply node a few mV under vdd |
| inbias | spice/inbias.spice | inp inn vss | 2 kOhm rppd and 10 pF cap_cmim from each pin to vss |
| core | spice/core.spice | gp gn outp outn senp senn vbhead vbpc vbtail vdd vss | ota, cmfb and replica, the drawn block; the CMFB sense inputs are ports of their own, so a bench can open both loops at the core's boundary |
| lna | spice/lna.spice | inp inn outp outn blank iref vdd vss gp gn vbhead vbpc vbtail vddblank | channel A, the drawn macro, with senp and senn tied to outp and outn; the gates, bias lines and the blank buffer's supply are pins for pdctl |
| fbnet_b | spice/fbnet_b.spice | inp inn gp gn outp outn blank g32 vdd vss | channel B's feedback network: fbnet's Cin, clamp and blank switches, a fixed Cf unit with a 25 kOhm zero resistor, a switched Cf unit on 100/0.13 um gate-side NMOS switches, and Rf in two halves with one shorted at 20 dB |
| lna_b | spice/lna_b.spice | inp inn outp outn blank g32 iref vdd vss gp gn vbhead vbpc vbtail vddblank | channel B: core, bias, inbias and fbnet_b |
| bref | spice/bref.spice | iref iref_a iref_b pd_a pd_b vdd vss | the shared reference: one NMOS stack and PMOS diode, and a PMOS leg into each channel's bias generator opened by that channel's pd; the pin opens while both are down |
| pdctl | spice/pdctl.spice | pd blank_in blank gp gn outp outn vbhead vbpc vbtail vddblank vdd vss | one channel's power-down: bias-line pulls, the blank buffer's supply switch, the series gate hold and the release timer, all on a logic rail one PMOS diode under vdd |
| titlna | spice/titlna.spice | inp_a inn_a outp_a outn_a inp_b inn_b outp_b outn_b g32_b pd_a pd_b blank_a blank_b iref vdd vss | the two-channel top |

The pins may carry a transmit burst of at most 1.0 V peak differential, however the transducer is connected: floating between the pins (0.5 V peak on each pin against vss), with one terminal on the board's ground (the other pin swings the whole 1.0 V), or driven by a square transmit driver at the pins. The echo bench has a parameter `connection` for these (0 floating, 1 inn on ground, 2 a 50 Ohm driver with 10 ns edges on both pins, 3 the driver on inp alone, 4 the bridge driver with blank held low, a sequencing slip of the chip's logic). After its last edge the driver damps the pins, both low through its 50 Ohm, for 4.5 us, five ring-down constants of the damped transducer, and blank is high from 0.2 us after that edge until the damping ends, in every connection but 4. A diode-connected NMOS pair between the gates shares a gate's excess with the other gate during any burst; it is off while the loop holds. Every bench carries the kit's pad diodes on each pin: with one transducer terminal on the board's ground they carry the negative half of the burst, from 0.93 mA peak at slow_cold up to 1.70 mA at slow_hot (echo bench, connection 1, in the CI run of 4912f5b, core extracted).

The `gate_stress` row holds every terminal pair (d, g, s, b) of every MOS device in the amplifier, the blank switches and their buffer included, at or below 1.32 V, the highest supply of the lv devices, in every connection; its post script finds the devices in the netlist of the run, so the row covers the extracted core. The `burst` row holds the burst at the pins up to its end at 1.0 V or more, and the bench also prints the pins' peak over the whole record (`pin_peak_v`). The `recovery` row holds the time until the echo gain is back within 0.5 dB after a driven burst's last edge at 6 us, and the `baseline` row the output's one-period mean from 10 us after that edge to the end of the record, burst alone, at 20 mV. The bench runs the burst alone and the burst with a 2 mV echo from its end, and reads the echo through the recovering amplifier as the difference of the two; its post script prints the echo gain against the delay after the burst.

The noise row is referred to the input pins (inp − inn), as the gain row is. The noise bench also prints the density referred to the transducer's source (`vn_source_2mhz_nv`), which is higher because Rm and C0 divide the source voltage before it reaches the pins (8.87 nV/rtHz at tt against 5.48 nV/rtHz at the pins, extracted core). It also prints the highest density from 0.5 to 5 MHz (`noise_band`), the noise integrated over that band and the SNR of a 2 mV peak echo.

## Model

`titlna/model/` holds one module per effect: the closed-loop gain from Cin, Cf, Rf, Cp and the OTA's two-pole A(s) (`gain.py`), the input noise density with each group's share (`noise.py`), supply coupling (`supply.py`) and the HD2 and HD3 polynomial (`distortion.py`). `lna.py` gathers one corner's parameters. The model bench (`python3 -m titlna.model.bench`, the command bench `model` in `signoff/titlna.toml`) runs two block decks of its own in `benches/model/` through signoff's header and netlist at each corner (the OTA's gain and gate admittance read in the closed loop through 0 V probes, and an AC run of the feedback network), and the noise, psrr and thd benches as they stand: the noise bench's sweep leaves every device's share, the psrr bench sweeps 10 kHz to 20 MHz, and the thd bench runs at 400 and 800 mVpp. It fits the model, runs the transistor ac deck in the same folder and prints `gain_error_db`, the row model_gain (at most 0.3 dB), with the model's other figures beside it. It leaves `model.json` in its run folder, and `make models` keeps each corner's in `build/models/`.

The time-domain model (`titlna/model/transient.py`) reads the pins' load, the clip levels and the blank switch's resistance from three block runs of its own (`benches/model/pins.sp`, `clip.sp`, `blank.sp`), and while the stimulus holds blank high it holds the gates and the output at 0, since that resistance times the gate's capacitance is 6 to 88 ns against 4.3 us of blank (block runs at the five corners, doc/echo_records.rst); the switch's charge injection is not modelled. The model runs the long echo trains and the dynamic-range sweep (`make echo-records`, `make dynamic-range`), recorded in `doc/echo_records.rst` and `doc/dynamic_range.rst` with the transistor runs that check them. `doc/model_fault.rst` (`make model-fault`) shows the model following the planted Cf fault.

## Layout

Each leaf has its own short script in `layout/`, built on the drawing helpers of `layout/draw.py` (PCell placement, stacked vias, strapped rows of fingers with their tap rows). `layout/core.py` draws the core: the input inverters in common-centroid rows (ABBA) with dummies, the node-x devices of both sides interdigitated, the replica head among the head's fingers, each cascode in a well of its own, and the sense resistors as interleaved 50 um segments with dummy segments. `layout/fbnet.py` puts Cin and Cf of both sides in one point-symmetric array with a ring of dummy units, every top plate on its gate, and Rf as interleaved segments. `layout/inbias.py` mirrors the two pins' capacitors and resistors about one centre, and `layout/bias.py` puts the reference between its copies and the Widlar pair in one centroid. `layout/lna.py` places the four leaves and joins them with TopMetal2 trunks and TopMetal1 drops into the macro lna, with its pins at its left edge, and writes `build/lef/lna.lef`. `make layout` writes every GDS into `build/gds/` (never committed). Each leaf has a configuration of its own (`signoff/core.toml`, `fbnet.toml`, `inbias.toml`, `bias.toml`): zero DRC errors, an LVS match, and the gain at 2 MHz with that leaf extracted. `signoff/lna.toml` signs the macro off as one flat extraction, with its LEF checks, its gain row and two project rows (noise at 2 MHz and the echo gain on the extracted macro). `doc/layout.rst` describes each arrangement.

| cell | size | area (reported, not binding) |
|---|---|---|
| core | 109.5 x 220.6 um | 24,159 um² |
| fbnet | 325.4 x 239.2 um | 77,848 um² |
| inbias | 254.2 x 63.3 um | 16,098 um² |
| bias | 53.3 x 66.3 um | 3,533 um² |
| lna | 567.5 x 384.7 um | 218,298 um² |

The areas are CELL.area_um2 from `signoff run signoff/CELL.toml`. The macro leaves much of its area empty, because the leaves stand in one row over a channel as wide as the row; a floor plan that folded the bias generator and the pin bias into that space would save much of it.

![lna layout](doc/lna_layout.png)

![core layout](doc/core_layout.png)

## Results

The table is generated by `make results` (doc/results.py) from the values.csv of the last `signoff run` of each configuration in `signoff/`. In the titlna rows the core, fbnet, inbias and bias are each simulated from their Magic extraction (wiring capacitance only); signoff's own values.csv calls such a run configured, so the tag here reads the run's netlists. PSRR, pm_cmfb_mismatch and thd_mismatch show the worst of 30 fixed-seed mismatch samples. gate_stress and burst show the worst of the five transducer connections, and recovery and baseline the worse of the two driven ones that blank. gain_band and gain_band_peak are the lowest and highest gain from 0.5 to 5 MHz, the main figure of the specification.

<!-- results begin -->
| configuration | row | limit | tt | slow_cold | slow_hot | fast_hot | fast_cold | tag |
|---|---|---|---|---|---|---|---|---|
| bias | bias_gain_2mhz | ≥ 19.5 and ≤ 20.5 dB | 20.05 | 19.98 | 20.13 | 20.02 | 20.02 | extracted |
| core | core_gain_2mhz | ≥ 19.5 and ≤ 20.5 dB | 20.07 | 20.02 | 20.15 | 20.03 | 20.03 | extracted |
| fbnet | fbnet_gain_2mhz | ≥ 19.5 and ≤ 20.5 dB | 20.08 | 20.01 | 20.16 | 20.06 | 20.06 | extracted |
| inbias | inbias_gain_2mhz | ≥ 19.5 and ≤ 20.5 dB | 20.05 | 19.98 | 20.13 | 20.02 | 20.02 | extracted |
| lna | lna_gain_2mhz | ≥ 19.5 and ≤ 20.5 dB | 20.16 | 20.1 | 20.24 | 20.14 | 20.14 | extracted |
| lna | lna_noise_2mhz | ≤ 10 nV/rtHz | 5.822 | 5.5 | 6.569 | 6.526 | 4.735 | extracted |
| lna | lna_echo_gain | ≥ 19.5 and ≤ 20.5 dB | 20.17 | 20.11 | 20.24 | 20.14 | 20.15 | extracted |
| titlna | main_tt | ≥ 19.5 and ≤ 20.5 dB | 20.11 | – | – | – | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | main | ≥ 19.5 and ≤ 20.5 dB | 20.11 | 20.06 | 20.18 | 20.07 | 20.08 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gain_2mhz | ≥ 19.5 and ≤ 20.5 dB | 20.1 | 20.05 | 20.18 | 20.07 | 20.08 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | bw_high | ≥ 8 MHz | 20.65 | 15.53 | 20 | 22.97 | 25.96 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | bw_low | ≥ 20 and ≤ 200 kHz | 34.79 | 21.66 | 53.5 | 64.67 | 44.05 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | noise_2mhz | ≤ 10 nV/rtHz | 5.802 | 5.483 | 6.548 | 6.502 | 4.717 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | thd_1mhz | ≤ -45 dBc | -78.24 | -63.86 | -76.47 | -68.99 | -77.06 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | psrr_1mhz | ≥ 40 dB | 71.21 (worst of 30) | 66.01 (worst of 30) | 72.14 (worst of 30) | 76.47 (worst of 30) | 71.32 (worst of 30) | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | pm_signal | ≥ 55 deg | 63.36 | 64.79 | 63.99 | 67.38 | 63.44 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | pm_cmfb | ≥ 55 deg | 77.52 | 75.01 | 83.25 | 82.22 | 74.91 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | startup | ≤ 100 us | 38.94 | 68.39 | 25.13 | 17.44 | 32.23 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | power | ≤ 1 mW | 0.8797 | – | – | – | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | model_gain | ≤ 0.3 dB | 0.03988 | 0.06595 | 0.03791 | 0.05509 | 0.02927 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | bw_high_stretch (stretch) | ≥ 12 MHz | 20.65 | 15.53 | 20 | 22.97 | 25.96 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | psrr_1mhz_stretch (stretch) | ≥ 50 dB | 71.21 (worst of 30) | 66.01 (worst of 30) | 72.14 (worst of 30) | 76.47 (worst of 30) | 71.32 (worst of 30) | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gate_stress | ≤ 1.32 V | 1.196 (worst of 5) | 1.248 (worst of 5) | 1.305 (worst of 5) | 1.316 (worst of 5) | 1.311 (worst of 5) | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | burst | ≥ 1 V | 1.029 (worst of 5) | 1.031 (worst of 5) | 1.027 (worst of 5) | 1.027 (worst of 5) | 1.026 (worst of 5) | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | recovery | ≤ 6 us | 5 (worst of 2) | 5 (worst of 2) | 5 (worst of 2) | 5 (worst of 2) | 5 (worst of 2) | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | baseline | ≤ 20 mV | 1.463 (worst of 2) | 3.777 (worst of 2) | 2.451 (worst of 2) | 2.85 (worst of 2) | 1.821 (worst of 2) | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gain_band | ≥ 19.5 and ≤ 20.5 dB | 20.07 | 20.02 | 20.13 | 20.01 | 20.04 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gain_band_peak | ≥ 19.5 and ≤ 20.5 dB | 20.19 | 20.14 | 20.25 | 20.08 | 20.13 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | pm_cmfb_mismatch | ≥ 55 deg | – | – | – | – | 74.16 (worst of 30) | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | thd_mismatch | ≤ -60 dBc | – | – | – | -66.37 (worst of 30) | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | psrr_1mhz_margin | ≥ 65 dB | 71.21 (worst of 30) | 66.01 (worst of 30) | 72.14 (worst of 30) | 76.47 (worst of 30) | 71.32 (worst of 30) | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | noise_band | ≤ 10 nV/rtHz | 7.37 | 6.743 | 8.528 | 9.362 | 6.19 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | power_budget | ≤ 0.95 mW | 0.8797 | – | – | – | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | cm_overshoot | ≤ 10 % | 0.4436 | 0.452 | 0.1618 | 0.0004 | 0.5821 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | cm_settle | ≤ 5 us | 0.2679 | 0.2819 | 0.1516 | 0.2672 | 0.225 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | model_gain_32 | ≤ 0.3 dB | 0.1026 | 0.3123 | 0.1521 | 0.07651 | 0.03017 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | startup_32 | ≤ 100 us | 13.31 | 14.45 | 13.27 | 13.02 | 12.78 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | wake | ≤ 20 us | 5.5 | 5.5 | 6 | 5 | 4.5 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gain_switch | ≤ 20 us | 1 | 1 | 1 | 1 | 1 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | pd_current | ≤ 1 uA | 0.4501 | – | – | – | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | pd_current_corners (stretch) | ≤ 1 uA | 0.4501 | 0.1845 | 3.291 | 11.46 | 0.3732 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | crosstalk | ≤ 20 uV | 0.05758 | 0.06673 | 0.0689 | 0.1737 | 0.06995 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gain_2mhz_top_a | ≥ 19.5 and ≤ 20.5 dB | 20.1 | 20.06 | 20.19 | 20.07 | 20.07 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | bw_high_top_a | ≥ 8 MHz | 20.66 | 15.36 | 19.83 | 23.14 | 26.18 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | bw_low_top_a | ≥ 20 and ≤ 200 kHz | 34.79 | 21.68 | 53.53 | 64.64 | 44.02 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | noise_2mhz_top_a | ≤ 10 nV/rtHz | 5.801 | 5.5 | 6.568 | 6.485 | 4.704 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | psrr_1mhz_top_a | ≥ 40 dB | – | 56.36 (worst of 30) | – | – | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gain_2mhz_top_b | ≥ 19.5 and ≤ 20.5 dB | 20.07 | 20.03 | 20.19 | 20.06 | 20.02 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | bw_high_top_b | ≥ 8 MHz | 21.03 | 15.65 | 20.9 | 24.22 | 26.59 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | bw_low_top_b | ≥ 20 and ≤ 200 kHz | 34.76 | 21.58 | 43.57 | 56.9 | 44.13 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | noise_2mhz_top_b | ≤ 10 nV/rtHz | 5.836 | 5.53 | 6.608 | 6.526 | 4.738 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | psrr_1mhz_top_b | ≥ 40 dB | – | 56.76 (worst of 30) | – | – | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | delay_match (stretch) | printed, ps | -835.3 to 2730 (30 samples) | – | – | – | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | delay_match_sigma (stretch) | printed, ps | 723.2 (sigma of the samples) | – | – | – | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | delay_match_corners (stretch) | printed, ps | 418.3 | 583.5 | 1694 | 1104 | 299.8 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gate_stress_top | ≤ 1.32 V | – | 1.089 (worst of 2) | – | 1.32 (worst of 2) | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | echo_top_gain | ≥ 31.5 and ≤ 32.5 dB | – | 31.68 (worst of 2) | – | 31.88 (worst of 2) | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gate_stress_wake | ≤ 1.32 V | – | 1.16 | – | 1.323 | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | wake_long | ≤ 20 us | – | 6 | – | 5 | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gain32_2mhz | ≥ 31.5 and ≤ 32.5 dB | 31.98 | 31.69 | 32.35 | 31.99 | 31.88 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gain32_band | ≥ 31.5 and ≤ 32.5 dB | 31.97 | 31.67 | 32.29 | 31.95 | 31.88 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gain32_band_peak | ≥ 31.5 and ≤ 32.5 dB | 32.05 | 31.72 | 32.4 | 32 | 31.91 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | bw_high_32 | ≥ 5 MHz | 10.47 | 7.715 | 9.825 | 11.4 | 13.17 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | bw_low_32 | ≥ 20 and ≤ 200 kHz | 68.39 | 41.02 | 110.5 | 163.3 | 85.73 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | noise32_2mhz | ≤ 10 nV/rtHz | 5.453 | 5.155 | 6.142 | 6.105 | 4.436 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | thd32_1mhz | ≤ -45 dBc | -68.13 | -60.9 | -67.64 | -54.02 | -66.49 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | pm_signal_32 | ≥ 55 deg | 72.36 | 76.34 | 70.09 | 74.9 | 73.21 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | pm_cmfb_32 | ≥ 55 deg | 69.46 | 66.98 | 76.29 | 73.44 | 66.01 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | echo32_gain | ≥ 31.5 and ≤ 32.5 dB | 31.98 (worst of 4) | – | – | 31.99 (worst of 4) | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gate_stress_32 | ≤ 1.32 V | 1.218 (worst of 5) | – | – | 1.319 (worst of 5) | – | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gain_2mhz_b | ≥ 19.5 and ≤ 20.5 dB | 20.07 | 20.03 | 20.19 | 20.08 | 20.03 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | bw_high_b | ≥ 8 MHz | 21.5 | 15.85 | 21.39 | 24.87 | 27.03 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | bw_low_b | ≥ 20 and ≤ 200 kHz | 34.77 | 21.58 | 43.61 | 57.19 | 44.17 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | noise_2mhz_b | ≤ 10 nV/rtHz | 5.826 | 5.503 | 6.576 | 6.505 | 4.74 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | pm_signal_b | ≥ 55 deg | 62.05 | 63.85 | 60.12 | 64.65 | 62.24 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | pm_cmfb_b | ≥ 55 deg | 76.35 | 74.85 | 83.18 | 80.72 | 73.34 | bias, core, fbnet, inbias extracted, rest schematic |
| titlna | gate_stress_b | ≤ 1.32 V | – | – | – | 1.319 (worst of 2) | – | bias, core, fbnet, inbias extracted, rest schematic |
<!-- results end -->

The table is from the CI run of commit 54cb3bf (`bash .ci/run` in a fresh clone, every configuration in full with its faults), with all four leaves extracted in the titlna rows, bref, pdctl and fbnet_b from their schematics ("rest schematic"), and the whole macro extracted in the lna rows. Every row is met at every corner except the two in signoff/pending: model_gain_32 (0.312 dB at slow_cold) and gate_stress_wake (1.3230 V at fast_hot). That figure holds for a reference pin that carries only the drain of the wake bench's PMOS mirror: capacitance on the iref pin raises it, and with 0.5 pF on the pin the wake of both channels fails gate_stress_wake by far more, on bref's input device. Channel A's PSRR figures (psrr_1mhz, psrr_1mhz_stretch, psrr_1mhz_margin and psrr_1mhz_top_a) are for its four leaves each extracted alone: the drawn lna's own wiring couples vdd more strongly into gn than into gp, which lowers channel A's PSRR and is not in these figures. The stretch row pd_current_corners is printed at 11.46 uA at fast_hot, leakage at 125 C. The faults were run there and each was caught.

signoff also applies five planted faults, each a patch in `tests/faults/` applied to a copy: cmfb_tail_halved (the CMFB tail at half width, caught on startup at the hot corners and, as a second entry cmfb_tail_halved_cm, on cm_settle), cf_trim_size (the Cf units drawn at the trim size in layout and schematic, caught on gain_2mhz) and g32_inverter_slip (channel B's gain switches fed from the gain inverter's input instead of its output, caught on gain32_2mhz) in titlna, sense_end_open (a sense resistor end left open in the layout, caught by LVS) in core, and cin_strap_open (one Cin unit's top plate left off its strap, caught by LVS) in fbnet.

`doc/datasheet.rst` (`make datasheet`) gives minimum, typical and maximum of every row with the error budget, the offset spread, the blank and damping timing that the IP needs, and the misses that the long records list; its figures are from a signoff run of every configuration on the circuit of commit 0c3d913, before the later changes to the modes (the table above is from the later CI run), with the records of `make echo-records` and `make dynamic-range` from commit 80db3fd, before the two channels. Its Modes section gives the supply current of each mode, channel B's rows, the rows of the whole two-channel IP with the wake-up and gain-switch transients, and the delay match. `doc/margins.rst` records the CM step at each corner, the 100-sample gain runs, the THD samples and the thirteen crossings (`make margins`), run on the single channel before the two channels, and `doc/op_table.rst` the operating point at each corner on the schematic (`make op-table`). `doc/design_review.rst` and `doc/design_notes.rst` record the review findings and the design failures met on the way.

![echo at tt](doc/echo_tt.png)

![gain at tt](doc/ac_tt.png)

## Running it

The kit (ihp-sg13g2 under `$PDK_ROOT`), ngspice, KLayout and signoff must be on the machine. signoff is the project's sign-off tool and is required: its last line says SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the run ends SIGNOFF OPEN.

```
make echo           # sets up build/venv (numpy, spicelib, pytest, matplotlib), runs the echo bench at tt, plots doc/echo_tt.png
make test           # unit tests, the layout, then signoff run on every configuration in signoff/
```

`make layout`, `make layout-png`, `make plots`, `make op-table`, `make margins` (with `make crossings`), `make results` and `make gmid` remake the GDS, the layout picture, the plots, the operating-point table, the margin record, the results table and the gm/ID tables of `sizing/gmid.py`. After `make test`, `make datasheet` remakes the datasheet and its plots from the same run, and `make models`, `make echo-records`, `make dynamic-range` and `make model-fault` remake the model's records. The crossings and mismatch configurations live in `crossings/`, outside the CI loop over `signoff/`. While designing, `signoff sim signoff/titlna.toml BENCH --corner tt` runs one bench at one corner and leaves its deck and log under `build/signoff/`; `--schematic` runs the core from its schematic, which the op bench needs for its device probes.

The measurement code in `titlna/measure/` (THD and harmonics by coherent FFT, PSRR from AC data, differential gain, noise density and integration, MOS terminal nets from a netlist and their largest pair voltage, a worst-of picker) reads ngspice raw files with spicelib. The thd, psrr, noise and echo benches write raw files, and their post scripts (`benches/*_post.py`) compute the judged figures with it.

CI runs `bash .ci/run`, which installs what is missing, builds the venv and calls `make test`: the unit tests, the layout, then every configuration in signoff/ at once, each one's log printed in turn with its wall time, then the total. The run of commit 54cb3bf in a fresh clone with an empty HOME and nothing else running took 25.5 minutes here on 8 cores (titlna 1,486 s, its rows 1,357 s and its four faults 129 s, the other five configurations beside it), with bias, core, fbnet, inbias and lna at SIGNOFF PASS and titlna at SIGNOFF OPEN on signoff/pending: two rows that three recorded attempts left unmet (model_gain_32 at 0.312 dB at slow_cold, gate_stress_wake at 1.3230 V at fast_hot, with bref, pdctl and fbnet_b from their schematics), two parts not built (the specification's transient and loop rows with the other channel present, and the power-down pulls of cmc and cmn) and the four blocks not drawn yet (fbnet_b, pdctl, bref and the macro top). The run of commit 2699bbc had taken 6,747 s on ngspice's Sparse solver; KLU and what was cut, each figure checked against a run before the change, are in the design notes (Regression time). The long records are make targets outside CI: `make models` took 16 minutes on commit 4912f5b, the echo record (records/echo_records.py after it) 19 and the dynamic-range sweep about 40 on three cores, each beside other runs on the machine. The committed echo record is from commit 3791b40, with the models of commit 80db3fd; the dynamic-range record and the model-fault record (`make model-fault`, 4 minutes) are from commit 80db3fd, whose leaves differ from 3791b40 only in the order of the feedback network's device straps and spine lines.
