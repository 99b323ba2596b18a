#!/usr/bin/env python3
"""Writes doc/datasheet.rst from the last `signoff run` of signoff/titlna.toml and the leaves' and macro's configurations.

The prose lives here; every figure is read from the runs' folders, so `make datasheet` after
`make signoff` remakes the whole sheet.
"""
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from titlna.model import ModelError, supply  # noqa: E402
from titlna.model.lna import Lna  # noqa: E402
from results import limit  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold"]
RUNS = Path("build/signoff")
SPEC = RUNS / "titlna" / "spec"
RUN = "`signoff run signoff/titlna.toml`"
TAG = "all four leaves extracted"
TAG_A = "all four leaves extracted, pdctl from its schematic"
# blocks that stay schematic, by the file a deck includes
SCHEMATIC = {"bref.spice": "bref", "pdctl.spice": "pdctl", "fbnet_b.spice": "fbnet_b", "lna_b.spice": "fbnet_b"}
# benches of channel B alone, and of the two-channel IP
CHANNEL_B = {"ac_b", "noise_b", "thd_b", "stab_b", "echo_b"}
TWO_CHANNEL = {"modes", "crosstalk", "delay", "echo_top", "ac_top"}
RECORDS = Path("build/records")


def fail(message):
    sys.exit(f"datasheet: {message}")


def printed(path, required=()):
    """The `name = value` lines of a log."""
    if not path.is_file():
        fail(f"{path} is missing; run `make signoff` first")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                fail(f"{path}: {match[1]} is not a number ({match[2]})")
    missing = [name for name in required if name not in found]
    if missing:
        fail(f"{path}: no {', '.join(missing)}")
    return found


def samples(bench, corner, log, name):
    folders = sorted(SPEC.glob(f"{bench}/{corner}_sample_*"))
    if not folders:
        fail(f"no mismatch samples of {bench} at {corner} in {SPEC}")
    return [printed(path / log, (name,))[name] for path in folders]


def echo_figure(corner, connection, name):
    """A figure that the echo bench's post script printed for one corner and connection of the signoff run."""
    return printed(SPEC / "echo" / f"{corner}_connection_{connection}" / "post.log", (name,))[name]


def pad_note():
    currents = {corner: echo_figure(corner, 1, "pad_current_ma") for corner in CORNERS}
    worst = max(currents, key=currents.get)
    return (f"{currents[worst]:.2f} mA peak at {worst} and {min(currents.values()):.2f} mA at "
            f"{min(currents, key=currents.get)} (echo bench, connection 1, {RUN}, {TAG_A})")


def pins_note():
    peaks = [echo_figure(corner, k, "pin_peak_v") for corner in CORNERS for k in range(5)]
    return f"{min(peaks):.3f} to {max(peaks):.3f} V"


def decks():
    config = tomllib.loads(Path("signoff/titlna.toml").read_text())
    return {bench["name"]: bench.get("deck") for bench in config.get("bench", [])}


def tag(spec, benches):
    """What a row's bench simulates extracted and what from schematics."""
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model against transistors"
    deck = benches.get(bench)
    if not deck:
        fail(f"row {spec['name']}: no deck for bench {bench}")
    text = Path(deck).read_text()
    for include in re.findall(r"^\.include (benches/\S+\.inc)\s*$", text, re.M):
        text += Path(include).read_text()
    found = {block for name, block in SCHEMATIC.items() if f"spice/{name}" in text}
    # instances of the schematic blocks, and of the blocks that hold them
    for cell in re.findall(r"^x\S*\s.*\s(\w+)\s*$", text, re.M):
        found |= {"lna_b": {"fbnet_b"}, "titlna": {"bref", "pdctl", "fbnet_b"}}.get(cell, set())
        found |= {cell} & {"bref", "pdctl", "fbnet_b"}
    found = sorted(found)
    return TAG + (f"; {', '.join(found)} schematic" if found else "")


def bench_of(spec):
    return spec["figure"].split(".")[0]


def limits():
    config = tomllib.loads(Path("signoff/titlna.toml").read_text())
    specs = tomllib.loads(Path(config["include"]).read_text()).get("spec", []) + config.get("spec", [])
    return {spec["name"]: spec for spec in specs}


def row_values():
    path = SPEC / "values.csv"
    if not path.is_file():
        fail(f"{path} is missing; run `make signoff` first")
    table = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            table.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return table


def models():
    try:
        return {corner: Lna.load(SPEC / "model" / corner / "model.json") for corner in CORNERS}
    except ModelError as error:
        fail(str(error))


def corners():
    config = tomllib.loads(Path("signoff/titlna.toml").read_text())
    found = tomllib.loads(Path(config["include"]).read_text()).get("corner", [])
    rows = [[c["name"], c["process"], c["vdd"], c["temp"], c.get("res", "typ"), c.get("cap", "typ")] for c in found]
    return table(["corner", "MOS", "vdd V", "temperature C", "resistors", "capacitors"], rows)


def table(header, rows):
    """An rst grid table."""
    cells = [[str(cell) for cell in row] for row in [header, *rows]]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "+" + "+".join("-" * (w + 2) for w in widths) + "+"
    lines = [rule]
    for index, row in enumerate(cells):
        lines.append("| " + " | ".join(cell.ljust(w) for cell, w in zip(row, widths)) + " |")
        lines.append(rule.replace("-", "=") if index == 0 else rule)
    return "\n".join(lines) + "\n"


def number(value, digits=4):
    return f"{value:.{digits}g}"


# conditions of each row, as a datasheet states them
CONDITIONS = {
    "main_tt": "echo 2 mV after a 1.0 V burst, tt",
    "main": "echo 2 mV after a 1.0 V burst",
    "gain_2mhz": "2 MHz, pins to output",
    "gain_band": "lowest, 0.5 to 5 MHz",
    "gain_band_peak": "highest, 0.5 to 5 MHz",
    "bw_high": "-3 dB from the 2 MHz gain, 2 pF load",
    "bw_low": "-3 dB from the 2 MHz gain",
    "noise_2mhz": "2 MHz, referred to the pins, transducer quiet",
    "thd_1mhz": "1 MHz, 420 mVpp differential output (the row states 400 mVpp)",
    "thd_mismatch": "as thd_1mhz, 30 mismatch samples, fast_hot",
    "psrr_1mhz": "1 MHz ripple through the shared grid, worst of 30 samples a corner",
    "pm_signal": "differential loop",
    "pm_cmfb": "common-mode loop",
    "pm_cmfb_mismatch": "30 mismatch samples, fast_cold",
    "startup": "output common mode settled after the supply ramp",
    "cm_overshoot": "10 mV step of the CM reference",
    "cm_settle": "to 1 %, 10 mV step of the CM reference",
    "power": "idle, tt, 1.2 V, 27 C",
    "gate_stress": "largest terminal-pair voltage of any MOS, 1.0 V burst, connections 0 to 4 (4: blank held low)",
    "burst": "burst at the pins up to the burst's end in the echo bench, connections 0 to 4",
    "recovery": "echo gain within 0.5 dB after a square driver's last edge, damped and blanked",
    "baseline": "output's one-period mean from 10 us after a driver's last edge, burst only",
    "psrr_1mhz_margin": "as psrr_1mhz, every one of 30 samples a corner",
    "noise_band": "highest density from 0.5 to 5 MHz, referred to the pins",
    "model_gain": "model against transistors, 2 MHz",
}


def characteristics(specs, values, keep=lambda spec: True):
    rows = []
    benches = decks()
    for name, spec in specs.items():
        if not keep(spec):
            continue
        if name not in values:
            fail(f"row {name} has no value in {SPEC / 'values.csv'}")
        found = values[name]
        numbers = [value for _, value in found]
        typical = [value for where, value in found if where.split(" ")[0] == "tt"]
        typ = number(statistics.median(typical)) if typical else "–"
        count = len(found)
        corners = sorted({w.split(" ")[0] for w, _ in found}, key=CORNERS.index)
        where = ", ".join(corners) if len(corners) < len(CORNERS) else "5 corners"
        connections = sorted({w.split("connection=")[1] for w, _ in found if "connection=" in w})
        if connections:
            where += f", connections {', '.join(connections)}"
        elif count > len(corners):
            where += f", {count} samples"
        label = name + (" (stretch)" if spec.get("stretch") else "")
        rows.append([label, CONDITIONS.get(name.replace("_stretch", ""), spec.get("about", "")),
                     number(min(numbers)), typ, number(max(numbers)), limit(spec) if "min" in spec or "max" in spec else f"printed, {spec.get('unit', '')}", where,
                     tag(spec, benches)])
    return table(["row", "conditions", "min", "typ", "max", "limit and unit", "over", "tag"], rows)


def offsets():
    rows, everything = [], []
    for corner in CORNERS:
        values = samples("psrr", corner, "run.log", "offset_mv")
        everything += values
        rows.append([corner, len(values), number(statistics.mean(values), 3), number(statistics.stdev(values), 3),
                     number(max(abs(v) for v in values), 3)])
    rows.append(["all", len(everything), number(statistics.mean(everything), 3),
                 number(statistics.stdev(everything), 3), number(max(abs(v) for v in everything), 3)])
    return table(["corner", "samples", "mean mV", "sigma mV", "largest mV"], rows), statistics.stdev(everything)


def model_table(lnas):
    rows = []
    for corner in CORNERS:
        figures = printed(SPEC / "model" / corner / "command.log",
                          ("gain_error_db", "model_gain_2mhz_db", "transistor_gain_2mhz_db", "model_f_low_khz",
                           "transistor_f_low_khz", "model_f_high_mhz", "transistor_f_high_mhz",
                           "model_vn_2mhz_nv", "noise_vn_2mhz_nv"))
        rows.append([corner, number(figures["model_gain_2mhz_db"]), number(figures["transistor_gain_2mhz_db"]),
                     number(figures["gain_error_db"], 2),
                     f"{figures['model_f_low_khz']:.1f} / {figures['transistor_f_low_khz']:.1f}",
                     f"{figures['model_f_high_mhz']:.1f} / {figures['transistor_f_high_mhz']:.1f}",
                     f"{figures['model_vn_2mhz_nv']:.2f} / {figures['noise_vn_2mhz_nv']:.2f}"])
    return table(["corner", "model gain dB", "transistor gain dB", "difference dB", "f_low kHz model / tr.",
                  "f_high MHz model / tr.", "noise nV/rtHz model / .noise"], rows)


def parameters(lnas):
    rows = []
    for corner, lna in lnas.items():
        rows.append([corner, f"{lna.cin * 1e12:.3f}", f"{lna.cf * 1e12:.3f}", f"{lna.cp * 1e12:.2f}",
                     f"{lna.rf / 1e6:.2f}", f"{20 * math.log10(lna.a0):.1f}", f"{lna.f1 / 1e6:.2f}",
                     f"{lna.f2 / 1e6:.1f}", f"{20 * math.log10(abs(lna.loop_gain(2e6))):.1f}"])
    return table(["corner", "Cin pF", "Cf pF", "Cp pF", "Rf MOhm", "A0 dB", "f1 MHz", "f2 MHz",
                  "loop gain at 2 MHz dB"], rows)


def gain_budget(lnas):
    rows = []
    spread = {}
    for corner in CORNERS:
        values = samples("psrr", corner, "post.log", "gain_dm_1mhz_db")
        spread[corner] = statistics.stdev(values)
    for corner, lna in lnas.items():
        parts = lna.gain_budget()
        rows.append([corner] + [f"{parts[key]:+.3f}" for key in
                                ("cap ratio Cin/Cf", "high-pass of Rf and Cf", "finite loop gain", "gate parasitic Cp",
                                 "total")] + [f"{spread[corner]:.4f}"])
    return table(["corner", "cap ratio dB", "Rf high-pass dB", "finite loop gain dB", "Cp dB", "total dB",
                  "mismatch sigma dB"], rows)


def noise_budget(lnas):
    groups = list(next(iter(lnas.values())).shares)
    rows = []
    for group in groups:
        shares = [100 * lna.shares[group] for lna in lnas.values()]
        if max(shares) < 0.05:
            continue
        rows.append([group] + [f"{share:.1f}" for share in shares])
    rest = [100 * sum(share for group, share in lna.shares.items()
                      if max(100 * other.shares[group] for other in lnas.values()) < 0.05)
            for lna in lnas.values()]
    rows.append(["all others"] + [f"{share:.2f}" for share in rest])
    rows.append(["density nV/rtHz (model fit)"] + [f"{lna.noise(2e6) * 1e9:.2f}" for lna in lnas.values()])
    return table(["group, % of noise power at 2 MHz", *CORNERS], rows)


def distortion_budget(lnas):
    rows = []
    for corner, lna in lnas.items():
        nominal = printed(SPEC / "thd" / corner / "post.log", ("thd_dbc", "hd2_dbc", "hd3_dbc", "thd_500k_dbc"))
        row = [corner, f"{lna.hd_dbc(0.2, 2):.1f}", f"{nominal['hd2_dbc']:.1f}", f"{lna.hd_dbc(0.2, 3):.1f}",
               f"{nominal['hd3_dbc']:.1f}", f"{nominal['thd_dbc']:.1f}", f"{nominal['thd_500k_dbc']:.1f}"]
        found = sorted(SPEC.glob(f"thd/{corner}_sample_*"))
        if found:
            hd2 = [printed(path / "post.log", ("hd2_dbc",))["hd2_dbc"] for path in found]
            row.append(f"{max(hd2):.1f} (worst of {len(hd2)})")
        else:
            row.append("not run at this corner")
        rows.append(row)
    return table(["corner", "HD2 model dBc", "HD2 thd bench dBc", "HD3 model dBc", "HD3 thd bench dBc",
                  "THD thd bench dBc", "THD at 0.5 MHz thd bench dBc", "HD2 over mismatch dBc"], rows)


def supply_budget(lnas, values):
    rows = []
    for corner, lna in lnas.items():
        psrr = samples("psrr", corner, "post.log", "psrr_1mhz_db")
        a_dm = abs(complex(lna.gain(1e6)))
        mean, sigma = supply.spread(a_dm, psrr)
        rows.append([corner, f"{lna.psrr(1e6):.1f}", f"{mean * 1e3:.3f}", f"{sigma * 1e3:.3f}",
                     f"{supply.worst_psrr(a_dm, mean, sigma):.1f}", f"{statistics.median(psrr):.1f}",
                     f"{min(psrr):.1f}"])
    return table(["corner", "no mismatch dB", "coupling mean mV/V", "coupling sigma mV/V", "mean + 3 sigma dB",
                  "median of samples dB", "worst sample dB"], rows)


def area(cell):
    report = RUNS / cell / "report.json"
    if not report.is_file():
        fail(f"{report} is missing; run `make signoff` first")
    figures = json.loads(report.read_text()).get("figures", {})
    if f"{cell}.area_um2" not in figures:
        fail(f"{report} has no {cell}.area_um2")
    return figures[f"{cell}.area_um2"]


def macro_pins():
    """The macro's size and each pin's rectangle, from the LEF abstract that layout/lna.py writes."""
    lef = Path("build/lef/lna.lef")
    if not lef.is_file():
        fail(f"{lef} is missing; run `make layout` first")
    text = lef.read_text()
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    pins = re.findall(r"PIN (\w+)\n.*?LAYER (\w+) ;\s+RECT (\S+) (\S+) (\S+) (\S+) ;", text, re.S)
    if not size or len(pins) != 14:
        fail(f"{lef}: no SIZE or not fourteen pins")
    rows = [[name, layer, f"{float(x0):.2f}", f"{(float(y0) + float(y1)) / 2:.2f}"] for name, layer, x0, y0, x1, y1 in pins]
    return float(size[1]), float(size[2]), table(["pin", "layer", "left edge x um", "centre y um"], rows)


# misses that a record lists, printed in the sheet as they stand in the record
LISTED_MISSES = {}


def record(name):
    path = RECORDS / f"{name}.json"
    if not path.is_file():
        fail(f"{path} is missing; run `make {name.replace('_', '-')}` first")
    summary = json.loads(path.read_text())
    failures = summary.get("failures")
    if not isinstance(failures, list):
        fail(f"{path} has no list of failures")
    LISTED_MISSES[name] = failures
    return summary


def listed_misses():
    lines = []
    for name, failures in LISTED_MISSES.items():
        document = name.replace("_", " ").capitalize()
        if not failures:
            lines.append(f"- {document} (`make {name.replace('_', '-')}`): none listed.")
        for failure in failures:
            lines.append(f"- {document} (`make {name.replace('_', '-')}`): {failure}")
    return "\n".join(lines) + "\n"


DELAY = Path("build/signoff/titlna.sim.delay/spec/delay")


def delay_table():
    folders = sorted(DELAY.glob("tt_sample_*"))
    if len(folders) != 30:
        fail(f"{DELAY}: {len(folders)} mismatch samples at tt, 30 expected; run `make datasheet`")
    found = [printed(path / "run.log", ("delay_ab_ps",))["delay_ab_ps"] for path in folders]
    rows = [["tt, 30 samples", f"{statistics.mean(found):.0f}", f"{statistics.stdev(found):.0f}",
             f"{min(found):.0f}", f"{max(found):.0f}"]]
    for corner in CORNERS:
        figures = printed(DELAY / corner / "run.log", ("delay_a_ns", "delay_b_ns", "delay_ab_ps"))
        rows.append([f"{corner}, no mismatch", f"{figures['delay_ab_ps']:.0f}", "", "", "",
                     f"{figures['delay_a_ns']:.2f} / {figures['delay_b_ns']:.2f}"])
    rows[0].append("")
    return table(["corner", "A - B ps", "sigma ps", "least ps", "greatest ps", "A / B group delay ns"], rows)


SUPPLY_MODES = Path("build/signoff/titlna.sim.supply_modes/spec/supply_modes/tt/run.log")


def modes_table():
    currents = printed(SUPPLY_MODES, ("supply_on_ua", "supply_on_32_ua", "supply_a_only_ua", "supply_b_only_ua",
                                      "supply_down_ua"))
    power = printed(SPEC / "startup" / "tt" / "run.log", ("power_mw",))["power_mw"]
    modes = printed(SPEC / "modes" / "tt" / "post.log", ("power_on_mw", "pd_current_ua"))
    rows = [
        ["both on, B at 20 dB", "0", "0", "0", number(currents["supply_on_ua"]),
         f"{power / 1.2 * 1e3:.4g} (startup bench)"],
        ["both on, B at 32 dB", "0", "0", "1", number(currents["supply_on_32_ua"]),
         f"{modes['power_on_mw'] / 1.2 * 1e3:.4g} (modes bench)"],
        ["A on, B down", "0", "1", "x", number(currents["supply_a_only_ua"]), ""],
        ["A down, B on", "1", "0", "0", number(currents["supply_b_only_ua"]), ""],
        ["both down", "1", "1", "x", number(currents["supply_down_ua"]),
         f"{number(modes['pd_current_ua'])} (modes bench)"],
    ]
    return table(["mode", "pd_a", "pd_b", "g32_b", "supply uA, operating point", "supply uA, transient"], rows)


def span(values, digits, scale=1.0):
    if not values:
        return "–"
    low, high = f"{min(values) * scale:.{digits}f}", f"{max(values) * scale:.{digits}f}"
    return low if low == high else f"{low} to {high}"


def us_or_miss(value):
    return "not recovered" if value is None else f"{value * 1e6:.2f}"


def echo_table():
    summary = record("echo_records")
    rows = []
    for corner in CORNERS:
        found = summary["corners"].get(corner)
        if not found:
            rows.append([corner] + ["not in the record (listed misses)"] * 6)
            continue
        model, train = found["model_echo"][0], found["model_train"]
        extracted = found["extracted_echo"][0] if found["extracted_echo"] else None
        recoveries = [b["recovery"] for b in train if b["recovery"] is not None]
        rows.append([corner, f"{model['gain_db']:.3f} / " + (f"{extracted['gain_db']:.3f}" if extracted else "not run"),
                     f"{us_or_miss(model['recovery'])} / " + (us_or_miss(extracted["recovery"]) if extracted else "not run"),
                     us_or_miss(extracted["ring"]) if extracted else "not run",
                     span([b["gain_db"] for b in train], 3),
                     f"{max(recoveries) * 1e6:.2f}" if len(recoveries) == len(train) else "not recovered",
                     span([b["overload"] for b in train if b["overload"] is not None], 1, 1e6)])
    train = summary["extracted_train"]
    if train:
        recoveries = [b["recovery"] for b in train if b["recovery"] is not None]
        tt = (f"{span([b['gain_db'] for b in train], 3)} dB, recovery at most "
              + (f"{max(recoveries) * 1e6:.2f} us" if len(recoveries) == len(train) else "not reached after every burst"))
    else:
        tt = "no figures, since the run is missing from the record (listed misses)"
    header = ["corner", "echo gain dB model / extracted", "recovery us model / extracted", "pins ring-down us",
              "train echo gain dB (model)", "train recovery us, worst (model)", "overload tail us (model)"]
    return table(header, rows), tt


def range_table():
    summary = record("dynamic_range")
    rows = []
    for corner in CORNERS:
        found = summary["corners"][corner]
        rows.append([corner, f"{found['input_noise_rms'] * 1e6:.2f}", f"{found['output_noise_rms'] * 1e6:.1f}",
                     f"{found['floor_pp'] * 1e3:.3f}", f"{found['thd_45dbc_pp']:.3f}", f"{found['range_db']:.1f}",
                     f"{found['model_thd_45dbc_pp']:.2f}",
                     f"{found['model_follows_to_pp']:.2f}" if found["model_follows_to_pp"] else "–"])
    header = ["corner", "input noise uV rms", "output noise uV rms", "floor mVpp", "THD -45 dBc at Vpp",
              "range dB", "model's -45 dBc Vpp", "model within 3 dB up to Vpp"]
    return table(header, rows)


def render():
    width, height, pin_table = macro_pins()
    specs = limits()
    values = row_values()
    lnas = models()
    offset_table, offset_sigma = offsets()
    tt = lnas["tt"]
    echo_rows, echo_tt = echo_table()
    f_low, f_high = tt.band_edges()
    text = f"""..
   Generated by doc/datasheet.py from {RUN} and `signoff run signoff/core.toml`
   (`make datasheet`); edit the script, not this file.

titlna datasheet
================

titlna is a fully differential receive low-noise amplifier for a 2 MHz ultrasonic
time-of-flight flow meter, on IHP SG13G2 with sg13_lv devices only. It takes the
transducer's signal at two pins, gives 20 dB of gain from 0.5 to 5 MHz into the next ADC's
2 pF sampling load on each output, and shares the chip's 1.2 V supply with its digital logic.
Its gain is set by capacitors. The transducer drives two input capacitors Cin of
{tt.cin * 1e12:.1f} pF (model bench, tt) into the gates of an inverter-based current-mirror OTA with cross-coupled gain
boost, and feedback capacitors Cf of {tt.cf * 1e12:.1f} pF return the outputs to the gates. An rhigh resistor
Rf across each Cf gives the DC path and a high-pass corner near {f_low / 1e3:.0f} kHz
(model, tt), so the amplifier comes back quickly after each transmit burst. While the input
blank is high, an NMOS switch on each side ties each gate to its output, which empties Cf and
holds the gates together after the chip has transmitted. A CMFB holds
the output common mode at the trip point of a replica input inverter, which also sets the
gates' DC level through Rf. The OTA, CMFB and replica form the drawn core.

The IP holds two such channels on one reference. Channel A is the drawn macro lna at 20 dB.
Channel B (lna_b) is the same core, bias and pin bias with its own feedback network fbnet_b,
which switches part of Cf and half of Rf, so it runs at 20 dB or 32 dB. Each channel has a
power-down pin and its own power-down block pdctl, and the shared reference bref gives each
channel its own mirror leg, so one channel can sleep while the other receives. bref, pdctl
and fbnet_b are simulated from their schematics, and channel B and the two-channel macro are
not drawn yet.

Every figure below comes from {RUN} with the core, the feedback network, the pin bias and
the bias generator each simulated from its Magic extraction (wiring capacitance),
tagged "{TAG}" with the blocks that each bench holds from their schematics, unless it is marked as the model's or its section names another run. The model is the Python model of
titlna.model, fitted at each corner from block runs on the same netlists (the model bench).

Block diagram
-------------

::

   transducer -+- inp --|Cin|--+-- gp -->+--------------+ outp -+--> ADC (2 pF)
   (BVD model) |        inbias |  +|Cf|+ | ota          |       |
               |               |  +|Rf|+ |              |       |
               |               |  +-sw-+ |              |       |
               +- inn --|Cin|--+-- gn -->| inverters,   | outn -+--> ADC (2 pF)
                          (same network) | head, boost  |<-- cmc, cmn -- cmfb <-- vtrip <-- replica
                                         +--------------+
     blank --> two inverters --> rst, the gate of each switch sw (gate to output while blank is high)
     iref 10 uA --> bias --> vbhead, vbpc, vbtail

The two-channel IP titlna::

   inp_a, inn_a --> lna   (A, 20 dB) --> outp_a, outn_a     pd_a, blank_a --> pdctl A --> gates, bias lines, blank of A
   inp_b, inn_b --> lna_b (B, 20/32) --> outp_b, outn_b     pd_b, blank_b --> pdctl B --> gates, bias lines, blank of B
                                                            g32_b --> fbnet_b switches
   iref 10 uA --> bref --> iref_a (open while pd_a) --> bias of A
                       --> iref_b (open while pd_b) --> bias of B

Pins
----

{table(["pin", "direction", "description"], [
    ["inp_a, inn_a, inp_b, inn_b", "input", "each channel's transducer, through the on-chip Cin; biased to vss by 2 kOhm and 10 pF each (inbias)"],
    ["outp_a, outn_a, outp_b, outn_b", "output", "differential outputs, common mode at the replica's trip point, 0.39 to 0.50 V over the corners (op table, schematic)"],
    ["blank_a, blank_b", "input", "vdd logic level, high while the chip blanks the channel after transmit (operating conditions); hold low otherwise"],
    ["pd_a, pd_b", "input", "vdd logic level, high to power the channel down; the reference is off while both are high"],
    ["g32_b", "input", "vdd logic level, high for 32 dB on channel B, low for 20 dB"],
    ["iref", "input", "10 uA reference current into bref"],
    ["vdd", "supply", "1.2 V shared with the digital logic"],
    ["vss", "ground", "substrate and ground"],
])}
Operating conditions
--------------------

{table(["parameter", "min", "typ", "max", "unit"], [
    ["supply vdd", "1.08", "1.2", "1.32", "V"],
    ["temperature", "-40", "27", "125", "C"],
    ["reference current iref, its pin carrying only the source's drain", "", "10", "", "uA"],
    ["burst at the pins, differential peak", "", "", "1.0", "V"],
    ["load on each output (cap_cmim)", "", "2", "", "pF"],
    ["driver's damping after its last edge, both pins low through its 50 Ohm", "4.5", "4.5", "", "us"],
    ["blank rises, after the driver's last edge", "0.2", "0.2", "", "us"],
    ["blank falls, at the end of the damping", "", "4.5", "", "us after the last edge"],
    ["blank edges", "", "5", "", "ns"],
])}
The figures are for the transducer that the benches put on each channel's pins, a
Butterworth-Van Dyke model: C0 470 pF across the pins and an arm of Rm 200 Ohm, Lm 127 uH and
Cm 49.7 pF (series resonance 2 MHz, Qm 8). The reference of the two-channel benches, the wake
bench among them, is a PMOS mirror from vdd whose pin carries only its own drain, and the
largest device voltage as both channels wake (row gate_stress_wake) holds for that pin alone.
Capacitance on the iref pin raises it: with 0.5 pF on the pin, the wake of both channels
fails gate_stress_wake by far more, on bref's input device.

The transducer's arm rings down with a time constant of about 0.93 us while the driver damps
it (hand estimate: 2 Lm over the arm's resistance with the damping), so 4.5 us of damping is
five ring-down constants. Blank rises once the pins have settled
low after the last edge and falls when the damping ends, and never while a driver edge moves
the pins. Whatever the pins still carry when blank falls is held on Cin and appears ten times
at the output, decaying with Rf and Cf, so a shorter damping leaves a larger baseline. The
echo bench applies exactly this timing (row baseline and recovery).

{corners()}
A burst of 1.0 V peak differential is the largest the pins may carry, however the transducer
is connected. The echo bench applies it in five ways: the transducer floating between the pins
(connection 0, 0.5 V on each pin), one transducer terminal on the board's ground (1, the other
pin swings the whole 1.0 V), a square transmit driver of 50 Ohm with 10 ns edges on both pins
(2, full bridge) or on inp alone (3), each damping the pins after its last edge as above, and
the bridge driver with blank held low (4, a sequencing slip of the chip's logic). In each, no
MOS device in the amplifier, the blank switches and their buffer included, sees more than the
gate_stress figure below. After a driven burst the echo gain is back within 0.5 dB within the
recovery figure, and the output's baseline stays within the baseline figure. A diode-connected
NMOS pair between the gates limits them during any burst, blanked or not. It conducts only when
the loop is overloaded.

Every bench carries the kit's pad diodes (diodevdd_2kv and diodevss_2kv) on each pin, as on the
chip. With one transducer terminal on the board's ground the other pin swings below vss, and the
pad diode to vss carries the negative half of the burst: {pad_note()}. In the other
connections the pads carry microamperes. The burst row reads the pins up to the burst's end;
over the whole record, ring-down and damping included, the pins' largest differential is
{pins_note()} over the corners and connections (pin_peak_v of the echo bench).

Electrical characteristics
--------------------------

Minimum and maximum are taken over the five corners and, for rows with mismatch samples,
over every sample. Typical is the tt value (the median of its samples where it has them).
Each row is the specification's or the project's, with its limit.

{characteristics(specs, values, lambda spec: bench_of(spec) not in CHANNEL_B | TWO_CHANNEL)}
Channel A's PSRR rows (psrr_1mhz, psrr_1mhz_stretch and psrr_1mhz_margin above, psrr_1mhz_top_a
below) are for its core, bias generator, feedback network and pin bias each extracted alone.
The drawn lna's own wiring, which these figures leave out, couples vdd more strongly into gn
than into gp and lowers channel A's PSRR (Error budget, Supply coupling).

Input offset
~~~~~~~~~~~~

There is no offset trim. The DC gain from the gates to the outputs is unity through Rf, so
the output offset equals the input offset. It is read from the operating point of each of
the 30 fixed-seed mismatch samples of the psrr bench at each corner ({RUN}, {TAG_A}).

{offset_table}
Modes
-----

Each channel is down while its pd pin is high. pdctl then pulls the channel's bias lines to
vdd, cuts the supply of its blank buffer and holds each gate at vss through two NMOS in series,
so a burst on the pins couples nothing through Cin. When pd falls, and at power-up, a timer fed
from the channel's own bias holds the blank switches on for about 6 us at tt (a hand
estimate), so the gates start on the outputs. g32_b switches channel B between 20 and 32 dB
while it runs. The supply current of each mode at tt is below, from operating points
(`signoff sim signoff/titlna.toml supply_modes --corner tt`, {TAG}; bref, pdctl, fbnet_b
schematic) and, where a bench reads it, from the settled transient of {RUN}. The chip's
reference is included, and while both channels are down its pin is open.

{modes_table()}
Channel B
~~~~~~~~~

Channel B alone, with its transducer, pads and loads, at 32 dB unless the conditions say 20 dB.

{characteristics(specs, values, lambda spec: bench_of(spec) in CHANNEL_B)}
Two channels
~~~~~~~~~~~~

Rows of the whole two-channel IP: the specification's small-signal rows for each channel
with the other channel on (ac_top), the mode changes (modes), channel B's output while
channel A takes the largest stated burst (crosstalk), channel B receiving while channel A
wakes and a burst on a powered-down channel (echo_top), and, below the table, the delay match (delay).

{characteristics(specs, values, lambda spec: bench_of(spec) in TWO_CHANNEL - {"delay"})}
A time-of-flight difference taken across the two channels reads the difference of their group
delays at 2 MHz directly. It is fixed for a part, so a zero-flow calibration takes it out,
but its drift over temperature and supply is not. Both channels at 20 dB, pins to
differential output (`signoff sim signoff/titlna.toml delay`, at five corners and on 30 fixed-seed
samples at tt, {TAG}; bref, pdctl, fbnet_b schematic; the rows delay_match, delay_match_sigma and
delay_match_corners print the same figures in {RUN}):

{delay_table()}
.. image:: modes_wake.png

.. image:: modes_gain_switch.png

Plots
-----

.. image:: gain_corners.png

.. image:: noise_density.png

.. image:: psrr_frequency.png

.. image:: thd_amplitude.png

.. image:: echo_tt.png

.. image:: echo_train_tt.png

.. image:: core_layout.png

The gain, noise, PSRR and mode plots are made by doc/datasheet_plots.py from {RUN}. The THD
against amplitude plot comes from the dynamic-range record and the echo plot from the
echo bench at tt (doc/plots.py), the echo train from the echo record. The layout is the drawn core (doc/layout_png.py).

Model
-----

The model is fitted at each corner from the model bench's runs, on the netlists
that signoff simulates. The OTA's gain A(s) and the gate capacitance Cp are read inside
the closed loop through 0 V probes at the core's gates, and A(s) is fitted with two poles
from 0.1 to 20 MHz. Cin, Cf and Rf come from an AC run of the feedback network. The noise
bench gives the noise with every device's share, the psrr bench the supply coupling from
10 kHz to 20 MHz, and the thd bench, run at 400 and 800 mVpp, HD2 and HD3. The closed-loop
gain is

.. math::

   H(s) = \\frac{{-A(s)\\, s C_{{in}}}}{{s (C_{{in}} + C_p) + (s C_f + 1/R_f)(1 + A(s))}}

{parameters(lnas)}
The model's gain at 2 MHz is compared in the same run with the transistor ac deck
(row model_gain, at most 0.3 dB). The band edges and the noise at 2 MHz are printed beside.

{model_table(lnas)}
Error budget
------------

Gain error
~~~~~~~~~~

The gain error at 2 MHz against 20 dB, split by the model into its causes. The cap ratio
is set on purpose 0.39 dB high (ten units and a trim unit against one), because the finite
loop gain and Cp take about as much back. The mismatch sigma is that of the gain at 1 MHz
over the 30 samples of the psrr bench at each corner ({RUN}, {TAG_A}).

{gain_budget(lnas)}
Noise
~~~~~

Each group's share of the output noise power at 2 MHz, from the noise bench inside the model bench
(model fit on the last line). The input devices dominate, as they should, followed by the
devices at node x.

{noise_budget(lnas)}
Distortion
~~~~~~~~~~

At 1 MHz, 400 mVpp differential output for the model and 420 mVpp for the thd bench and its
mismatch samples; the thd bench also runs 420 mVpp at 0.5 MHz, where a leak across Rf would
weigh most. HD2 comes from asymmetry, so it is small
without mismatch and grows over the mismatch samples. HD3 comes from the output stage's
headroom and is largest at fast_hot, where the output NMOS has the least vds margin.

{distortion_budget(lnas)}
Supply coupling
~~~~~~~~~~~~~~~

A symmetric circuit turns no supply ripple into a differential output. The figures here are for
the four leaves each extracted alone, where the PSRR without mismatch (the psrr bench inside the
model bench, which still has the drawn core's own asymmetry) is far above the mismatch samples.
Channel A as drawn is not symmetric in its wiring: the drawn lna couples vdd more strongly into
gn than into gp, which lowers channel A's PSRR and is not in these figures, so mismatch alone
does not set channel A's figure. Each sample's coupling, the size of
its supply-to-differential transfer A_dm 10^(-PSRR/20), is taken from its PSRR, and the
table gives its mean and sigma
over the 30 samples and the PSRR of a sample 3 sigma above the mean. The limit is 40 dB.

{supply_budget(lnas, values)}
Long records
------------

Records too long for CI run on the model and are checked by transistor runs. They are
recorded in the documents "Echo records" (doc/echo_records.rst, `make echo-records`) and
"Dynamic range" (doc/dynamic_range.rst, `make dynamic-range`), which give every run.

Echo records
~~~~~~~~~~~~

The echo bench puts a 1.0 V peak differential burst at the pins for 5 us and, in a second
run, a 2 mV echo from the burst's end to the end of the record. The echo alone is the second
run less the first. Its gain is read from 26.5 to 29.5 us, and its recovery is the time from
the burst's end until its gain stays within 0.5 dB of that value (balanced transducer,
connection 0). The pins' ring-down is the time until the pins stay below 2 mV. The echo
train repeats ten bursts 100 us apart over 1 ms, each with its own echo from 0.2 to 20 mV at
20 to 30 us, in one run. There the recovery is the time from the burst's end until the output
stays below 20 mV (a 2 mV echo at 20 dB). The overload tail is the time until the
model's output comes within 2 mV of its unclipped response, the charge left on Cf decaying
with the high-pass time constant. An echo closer to the burst than that would ride on the
tail.

{echo_rows}
The 1 ms train at tt on transistors (`signoff sim signoff/titlna.toml echo_train --corner tt`,
{TAG}) reads echo gains of {echo_tt}.

Dynamic range
~~~~~~~~~~~~~

The noise is integrated from 0.5 to 5 MHz (the noise bench inside the model bench, {TAG_A}, transducer
quiet), and the floor is the output sine whose RMS equals it. The top is the output at
which THD at 1 MHz reaches -45 dBc, from the thd bench swept from 50 mVpp to 2.4 Vpp
({TAG}). The model's cubic, fitted at 400 and 800 mVpp, cannot clip. It follows the
transistors up to the last column and puts the -45 dBc point far too high, so the
datasheet takes the top from the transistors. A dash in the last column marks a corner
where the model misses by more than 3 dB already at the smallest tones, where HD2 leads
(the record gives the span where it does follow).

{range_table()}
Listed misses
~~~~~~~~~~~~~

Each miss that a long record lists stands here as the record gives it; a record that lists
one is still read into the tables above. Their causes are in doc/design_notes.rst
(Time-domain model, Dynamic-range record).

{listed_misses()}
Area
----

Every block is drawn. The leaves measure {area("core"):,.0f} um² (core),
{area("fbnet"):,.0f} um² (feedback network), {area("inbias"):,.0f} um² (pin bias) and {area("bias"):,.0f} um²
(bias generator), each from `signoff run signoff/CELL.toml` (CELL.area_um2). The macro lna, which
layout/lna.py assembles from them, is {width:.1f} x {height:.1f} um, {area("lna"):,.0f} um²
(`signoff run signoff/lna.toml`, lna.area_um2), with its pins on TopMetal2 at its left edge. Its LEF
abstract is build/lef/lna.lef. Area is reported, never binding.

{pin_table}
.. image:: lna_layout.png
"""
    return text


def main():
    Path("doc/datasheet.rst").write_text(render())


if __name__ == "__main__":
    main()
