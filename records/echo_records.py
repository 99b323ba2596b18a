#!/usr/bin/env python3
"""Echo records (doc/echo_records.rst, doc/echo_train_tt.png): the echo bench and the time-domain model at each corner, and the 1 ms echo train."""

import argparse
import dataclasses
import json
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from titlna.measure import MeasurementError  # noqa: E402
from titlna.measure.echo import echo_difference, gain_db, gain_track, recovery_time  # noqa: E402
from titlna.measure.raw import read_raw  # noqa: E402
from titlna.model import ModelError, transient  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold"]
TRAIN_CORNER = "tt"
CONFIG = "signoff/titlna.toml"
LIMITS = ROOT / "signoff" / "titlna.limits.toml"
ECHO_DECK = ROOT / "benches" / "echo.sp"
TRAIN_DECK = ROOT / "benches" / "echo_train.sp"
DOC = ROOT / "doc" / "echo_records.rst"
PLOT = ROOT / "doc" / "echo_train_tt.png"
SUMMARY = ROOT / "build" / "records" / "echo_records.json"
COMMAND = "make echo-records"

# cores of the echo bench's connections; the train's one ngspice runs beside them
ECHO_CORES = 3

# echo bench: the windows of benches/echo_post.py
SETTLED = (26.5e-6, 29.5e-6)
TOLERANCE_DB = 0.5
GRID_STEP = 1e-9

# ring-down and train levels: the 2 mV echo at the pins and its output at the nominal 20 dB
ECHO_PINS = 2e-3
RECOVERY_OUTPUT = 10 * ECHO_PINS
OVERLOAD_BAND = RECOVERY_OUTPUT / 10

# one step of the echo bench's gain track, and within a carrier period for the train's level crossings
RECOVERY_AGREEMENT = 0.5e-6
# the deck's and the post script's own figures must give the record's
DECK_AGREEMENT_DB = 0.01
POST_AGREEMENT_US = 0.01


class RecordError(Exception):
    pass


def spec_row(name):
    for row in tomllib.loads(LIMITS.read_text()).get("spec", []):
        if row["name"] == name:
            return row
    raise RecordError(f"{LIMITS.name} has no row {name}")


# transistor runs

@dataclasses.dataclass
class TransistorRun:
    bench: str
    corner: str
    folder: Path
    raws: dict
    printed: dict
    tag: str
    finished: str
    seconds: float | None
    figures: list = dataclasses.field(default_factory=list)
    record: tuple = ()
    burst_record: tuple = ()
    track: object = None


def netlist_tag(cells):
    """How the run simulated its cells, from the comment line that heads each cell in its netlist."""
    text = Path(cells).read_text()
    extracted = re.findall(r"^\* (\w+), extracted\b", text, re.MULTILINE)
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted, rest schematic"


def printed_figures(*logs):
    figures = {}
    for log in logs:
        for match in re.finditer(r"^(\w+)\s*=\s*(\S+)", Path(log).read_text(), re.MULTILINE):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                continue
    return figures


def start_sim(bench, corner, out, sims, cores):
    """signoff sim of one bench at one corner, in a folder of its own beside the runs of the other benches."""
    out.mkdir(parents=True, exist_ok=True)
    handle = (out / f"{bench}_sim.txt").open("w")
    started = time.monotonic()
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(cores), "--out", str(sims / bench)]
    process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True)
    return process, handle, started


def finish_sim(bench, corner, out, sims, raws, logs, process, handle, started):
    code = process.wait()
    handle.close()
    seconds = time.monotonic() - started
    if code != 0:
        tail = (out / f"{bench}_sim.txt").read_text().strip().splitlines()[-3:]
        raise RecordError(f"signoff sim {bench} --corner {corner} exited {code}: {' / '.join(tail)}")
    return collect(bench, corner, out, raws, logs, sims, seconds)


def collect(bench, corner, out, raws, logs, sims=None, seconds=None):
    """Copy what the record needs out of the run folder, which the next sim of the bench empties."""
    if sims is not None:
        folder = sims / bench / "spec" / bench / corner
        for name in (*raws, *logs, "run.sp", "cells.spice"):
            if not (folder / name).is_file():
                raise RecordError(f"{folder / name}: no such file after signoff sim {bench} --corner {corner}")
            if name in raws and (folder / name).stat().st_mtime < (folder / "run.sp").stat().st_mtime:
                raise RecordError(f"{folder / name} is older than its deck")
            shutil.copy2(folder / name, out / (name if name in raws else f"{bench}_{name}"))
        (out / f"{bench}_seconds.txt").write_text(f"{seconds:.1f}\n")
    elif (out / f"{bench}_seconds.txt").is_file():
        seconds = float((out / f"{bench}_seconds.txt").read_text())
    copies = [out / name for name in raws] + [out / f"{bench}_{name}" for name in (*logs, "cells.spice")]
    for path in copies:
        if not path.is_file():
            raise RecordError(f"{path}: no such file")
    last = max(path.stat().st_mtime for path in copies[:len(raws)])
    finished = datetime.fromtimestamp(last, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return TransistorRun(bench, corner, out, {name: out / name for name in raws},
                         printed_figures(*(out / f"{bench}_{name}" for name in logs)),
                         netlist_tag(out / f"{bench}_cells.spice"), finished, seconds)


def read_record(path):
    try:
        raw = read_raw(path, require=("time", "vod", "vid"))
    except MeasurementError as error:
        raise RecordError(str(error)) from error
    return raw["time"], raw["vid"], raw["vod"]


# figures of one burst and its echo

@dataclasses.dataclass
class Figures:
    gain_db: float
    recovery: float | None     # s after the burst's end, None when not recovered in the record
    ring: float | None
    overload: float | None = None


def burst_figures(t, vid, vod, burst, echo, carrier, linear=None):
    """A burst of the train and its echo, from the one run: the output level until the echo's start."""
    figures = Figures(
        gain_db=transient.echo_gain_db(t, vid, vod, echo, carrier),
        recovery=transient.settling(t, vod, burst.end, echo.start, RECOVERY_OUTPUT),
        ring=transient.settling(t, vid, burst.end, echo.start, ECHO_PINS),
    )
    if linear is not None:
        figures.overload = transient.settling(t, vod - linear, burst.end, echo.start, OVERLOAD_BAND)
    return figures


def record_figures(stimulus, record, linear=None):
    t, vid, vod = record
    return [burst_figures(t, vid, vod, burst, echo, stimulus.carrier, linear)
            for burst, echo in zip(stimulus.bursts(), stimulus.echoes())]


@dataclasses.dataclass
class EchoTrack:
    grid: np.ndarray
    vod: np.ndarray             # the echo alone at the output
    settled: float              # dB
    delays: np.ndarray          # window ends after the burst's end, s
    gains: np.ndarray           # dB
    recovery: float | None


def echo_track(burst_record, echo_record, release, carrier):
    """The echo alone, the burst-with-echo run less the burst-only run, measured as benches/echo_post.py does."""
    def run(record):
        t, vid, vod = record
        return t, vod, vid

    try:
        grid, vod, vid = echo_difference(run(burst_record), run(echo_record), GRID_STEP)
        settled = float(gain_db(grid, vod, vid, carrier, *SETTLED))
        ends, gains = gain_track(grid, vod, vid, carrier, release, SETTLED[1])
        recovery = None
        if abs(gains[-1] - settled) <= TOLERANCE_DB:
            recovery = float(recovery_time(ends, gains, settled, TOLERANCE_DB, release))
    except MeasurementError as error:
        raise RecordError(str(error)) from error
    return EchoTrack(grid, vod, settled, ends - release, gains, recovery)


def bench_figures(burst_record, track, release, linear=None):
    """The echo bench's figures; the ring-down and the overload tail are read on the burst-only run."""
    t, vid, vod = burst_record
    stop = float(t[-1])
    figures = Figures(gain_db=track.settled, recovery=track.recovery,
                      ring=transient.settling(t, vid, release, stop, ECHO_PINS))
    if linear is not None:
        figures.overload = transient.settling(t, vod - linear, release, stop, OVERLOAD_BAND)
    return figures


def burst_peak(record, release):
    t, vid, _ = record
    return float(np.max(np.abs(vid[t <= release])))


def check_post(run):
    """The bench's post script read the same raw files; its printed figures must be the record's."""
    figures = run.figures[0]
    for name in ("gain_db", "recovery_us"):
        if name not in run.printed:
            raise RecordError(f"the echo bench's post.log at {run.corner} has no {name}")
    if abs(run.printed["gain_db"] - figures.gain_db) > DECK_AGREEMENT_DB:
        raise RecordError(f"at {run.corner} the post script's echo gain {run.printed['gain_db']:.4f} dB and "
                          f"the record's {figures.gain_db:.4f} dB differ")
    if figures.recovery is None or abs(run.printed["recovery_us"] - figures.recovery * 1e6) > POST_AGREEMENT_US:
        raise RecordError(f"at {run.corner} the post script's recovery {run.printed['recovery_us']:.3f} us and "
                          f"the record's {us(figures.recovery, 'none')} differ")


def largest_differences(model_record, transistor_record, windows):
    """Largest |vod| difference, model less extracted, in each window."""
    tm, _, vm = model_record
    tx, _, vx = transistor_record
    difference = np.abs(vm - np.interp(tm, tx, vx))
    found = []
    for start, stop in windows:
        inside = (tm >= start) & (tm <= stop)
        found.append(float(np.max(difference[inside])) if np.count_nonzero(inside) else None)
    return found


def train_windows(burst, echo, recovery):
    """In the burst, its ring-down, the quiet stretch and the echo."""
    settled = echo.start if recovery is None else burst.end + recovery
    return [(burst.start, burst.end), (burst.end, settled), (settled, echo.start), (echo.start, echo.end)]


def bench_differences(model, run, burst):
    """Largest differences in the burst-with-echo run and of the echo alone after the extracted recovery."""
    stop = float(run.record[0][-1])
    settled = stop if run.figures[0].recovery is None else burst.end + run.figures[0].recovery
    found = largest_differences(model.echo_record, run.record,
                                [(burst.start, burst.end), (burst.end, settled), (settled, stop)])
    after = run.track.grid >= settled
    alone = np.abs(np.interp(run.track.grid, model.track.grid, model.track.vod) - run.track.vod)
    return found + [float(np.max(alone[after])) if np.any(after) else None]


def slew(record, start, stop, span=10e-9):
    """Largest slope of vod over 10 ns, in V/s."""
    t, _, v = record
    grid = np.arange(start, stop, 1e-9)
    values = np.interp(grid, t, v)
    steps = int(round(span / 1e-9))
    return float(np.max(np.abs(values[steps:] - values[:-steps])) / span)


def mv(value):
    if value is None:
        return "–"
    return f"{value * 1e3:.0f}" if value >= 0.1 else f"{value * 1e3:.3g}"


# model records

@dataclasses.dataclass
class ModelCorner:
    path: transient.ReceivePath
    echo: list
    train: list
    burst_peak: float
    train_seconds: float
    burst_record: tuple
    echo_record: tuple
    track: EchoTrack
    train_record: tuple
    pins_extracted: float


def model_corner(corner, models, runs, echo_stimulus, train_stimulus):
    path = transient.load(models / corner, runs / corner / "blocks", ROOT)
    linear = dataclasses.replace(path, clip=None)

    # echo bench, burst alone and then with the echo
    release = echo_stimulus.bursts()[0].end
    quiet = echo_stimulus.without_echo()
    burst_record = path.simulate(quiet)[:3]
    echo_record = path.simulate(echo_stimulus)[:3]
    track = echo_track(burst_record, echo_record, release, echo_stimulus.carrier)
    echo = [bench_figures(burst_record, track, release, linear.simulate(quiet)[2])]

    # echo train
    started = time.monotonic()
    t, vid, vod, _ = path.simulate(train_stimulus)
    seconds = time.monotonic() - started
    train = record_figures(train_stimulus, (t, vid, vod), linear.simulate(train_stimulus)[2])

    printed = printed_figures(runs / corner / "blocks" / "clip.log")
    if "pins_per_source_v" not in printed:
        raise ModelError(f"the clip block run at {corner} printed no pins_per_source_v")
    return ModelCorner(path, echo, train, burst_peak(echo_record, release), seconds, burst_record, echo_record,
                       track, (t, vid, vod), printed["pins_per_source_v"])


# record text

def us(value, missing="not by the echo"):
    return missing if value is None else f"{value * 1e6:.2f}"


def signed(value, digits=3):
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def difference_us(model, extracted):
    if model is None or extracted is None:
        return "–"
    return f"{round((model - extracted) * 1e6, 2) + 0.0:+.2f}"


def table(headers, rows):
    cells = [headers] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(headers))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(headers, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def heading(text, underline):
    return f"{text}\n{underline * len(text)}"


NOT_RECOVERED = "not in the record"
TRAIN_WINDOWS = ["in the burst mV", "to the recovery mV", "recovery to echo mV", "in the echo mV"]
BENCH_WINDOWS = ["in the burst mV", "to the recovery mV", "recovery to the end mV", "echo alone after the recovery mV"]


def compression_note(lna, echoes, figures):
    """The extracted gain over the echo levels, against the compression of the model's fitted cubic."""
    gains = [f.gain_db for f in figures]
    largest = max(range(len(echoes)), key=lambda k: echoes[k].level)
    reference = [f.gain_db for e, f in zip(echoes, figures) if math.isclose(e.level, ECHO_PINS)]
    a1, _, a3 = lna.hd
    level = echoes[largest].level
    predicted = 20 * math.log10(1 + 0.75 * a3 / a1 * level ** 2)
    return (f"On transistors the echo gain holds to within {max(gains) - min(gains):.3f} dB over the train's "
            f"{20 * math.log10(max(e.level for e in echoes) / min(e.level for e in echoes)):.0f} dB of echo level. "
            f"The {level * 1e3:g} mV echo reads {gains[largest] - float(np.mean(reference)):+.4f} dB against the "
            f"{ECHO_PINS * 1e3:g} mV ones, of the order of the compression that the model's fitted cubic gives at that "
            f"level (0.75 a3 / a1 X^2, {predicted:+.4f} dB). The time-domain model leaves the cubic out, so its "
            f"gain does not move with the level.")


def peak_note(model, echo_runs):
    ratios = [m.burst_peak / echo_runs[corner].printed["burst_pin_v"] - 1 for corner, m in model.items()
              if corner in echo_runs and "burst_pin_v" in echo_runs[corner].printed]
    transfers = [abs(m.path.pin_transfer()) / m.pins_extracted - 1 for m in model.values()]
    text = ("The burst peak is the largest differential pin voltage up to the burst's end. It exceeds 1.0 V "
            "because the calibration holds for the steady state and the transducer's resonance overshoots as it "
            "builds up.")
    if ratios:
        text += (f" The model's peak is {min(ratios) * 100:+.2f} to {max(ratios) * 100:+.2f} % off the "
                 f"transistors', while the 2 MHz transfer to the pins differs by at most "
                 f"{max(abs(r) for r in transfers) * 100:.3f} % (table above), so the difference arises in the "
                 f"transient. A likely cause, not isolated by a run, is the overloaded loop, where the model keeps "
                 f"the core's gate load at its small-signal value and has no gate clamp.")
    return text


def differences_note(model, echo_runs, burst):
    rows = [(slew(m.echo_record, burst.start, burst.end), slew(echo_runs[c].record, burst.start, burst.end))
            for c, m in model.items() if c in echo_runs]
    text = ("The model's output switches between its limits as fast as the closed loop allows. It has no slew "
            "limit and no soft knee.")
    if rows:
        text += (f" Its largest slope in the burst is {min(r[0] for r in rows) / 1e6:.0f} to "
                 f"{max(r[0] for r in rows) / 1e6:.0f} V/us over the corners, against "
                 f"{min(r[1] for r in rows) / 1e6:.0f} to {max(r[1] for r in rows) / 1e6:.0f} V/us on transistors.")
    return text + (" The table gives the largest slope of each output in the burst (over 10 ns) and the largest "
                   "|vod| difference, model less extracted, in the burst-with-echo run: in the burst, from its "
                   "end to the extracted recovery, and from there to the end of the record, and last the "
                   "difference of the two echoes alone after the extracted recovery.")


def high_pass_tau(lna):
    return lna.rf * (lna.cf + (lna.cin + lna.cp) / (1 + lna.a0))


def track_rows(model, echo_runs):
    """Echo gain against the delay after the burst, model and extracted, up to a microsecond past the recoveries."""
    tracks = {corner: (m.track, echo_runs[corner].track if corner in echo_runs else None)
              for corner, m in model.items()}
    recoveries = [track.recovery for pair in tracks.values() for track in pair
                  if track is not None and track.recovery is not None]
    headers = ["delay us"] + [f"{corner} {kind}" for corner in tracks for kind in ("model", "extracted")]
    if not tracks:
        return headers, []
    first = next(iter(tracks.values()))[0]
    last = max(recoveries + [4e-6]) + 1e-6
    rows = []
    for k, delay in enumerate(first.delays):
        if delay > last + 1e-9:
            break
        row = [f"{delay * 1e6:.1f}"]
        for mine, theirs in tracks.values():
            row += [f"{mine.gains[k]:.2f}", f"{theirs.gains[k]:.2f}" if theirs is not None else "–"]
        rows.append(row)
    return headers, rows


def write_record(model, echo_runs, train_run, train_figures, failures, echo_stimulus, train_stimulus, plotted):
    main = spec_row("main")
    model_gain = spec_row("model_gain")
    fixture = next(iter(model.values())).path.transducer if model else None
    taus = [high_pass_tau(m.path.lna) for m in model.values()]
    parts = [
        heading("Echo records", "="),
        f"Generated by ``{COMMAND}`` (records/echo_records.py) from the runs named in each section. Do not edit by hand.",
    ]

    # the model
    transducer = ("the Butterworth-Van Dyke model of the bench fixture"
                  + (f" (C0 {fixture.c0 * 1e12:g} pF across the pins, Rm {fixture.rm:g} ohm, Lm {fixture.lm * 1e6:g} uH "
                     f"and Cm {fixture.cm * 1e12:g} pF in series with the source)" if fixture else ""))
    parts += [
        f"The time-domain model (titlna.model.transient) follows the receive path at one corner from the "
        f"transducer to the outputs. The transducer is {transducer}. Each pin is loaded by the rppd and the "
        f"cap_cmim of inbias (Rb and Cb below) and by Cin into its gate node. At the gates, Kirchhoff's current "
        f"law holds Cin, Cf, Rf and Cp, and the OTA is the two-pole A(s) that the model bench fitted. The output "
        f"holds at the differential swing limits. While it is held and the drive pushes further, its integrator "
        f"stops, so nothing winds up and the output leaves the limit as soon as the drive turns. The record is "
        f"integrated with the trapezoidal rule at a fixed 5 ns step, which is stable with the OTA's second pole "
        f"near 30 MHz.",
        "While the stimulus holds blank high, the model holds the gates and the output at 0 (differential): "
        "each switch ties its gate to its output through Rs, and Rs (Cin + Cf + Cp) is short against the "
        "microseconds of blank (the recovery table gives both). The model leaves out the gate clamp (spice/fbnet.spice), which is off at "
        "the signal swing and conducts only while the loop is overloaded, so of these records it touches only "
        "the bursts and the recovery after each, and the switches' charge injection at blank's fall.",
        f"Every parameter comes from a run at the corner. Cin, Cf, Rf, Cp, A0, f1 and f2 are read from the "
        f"model.json that ``signoff sim {CONFIG} model --corner CORNER`` left in build/models/CORNER "
        f"(``make models``). Rb and Cb come from the pins block run (benches/model/pins.sp, an ac sweep of "
        f"inbias and the pad diodes), the swing limits from the clip block run (benches/model/clip.sp, the extremes "
        f"of the output while the envelope of a 1.0 V burst is flat), and Rs from the blank block run "
        f"(benches/model/blank.sp, the gate's conductance at 2 MHz with blank high less that with it low, at the "
        f"gates' operating point). All three run on the header and netlists of that model "
        f"run, with the core extracted. The source is calibrated for its stated amplitude at the pins at 2 MHz "
        f"by the model's own small-signal solution, as the decks do with an ac point. The model reads its "
        f"stimulus from the deck itself, so it sees the same stimulus as the transistors.",
        table(["corner", "Cin pF", "Cf pF", "Rf MOhm", "Cp pF", "A0 dB", "f1 MHz", "f2 MHz", "Rb kOhm", "Cb pF",
               "clip low V", "clip high V", "high-pass tau us", "pins per V model", "pins per V extracted"],
              [[corner, f"{m.path.lna.cin * 1e12:.3f}", f"{m.path.lna.cf * 1e12:.4f}", f"{m.path.lna.rf / 1e6:.3f}",
                f"{m.path.lna.cp * 1e12:.3f}", f"{20 * math.log10(m.path.lna.a0):.1f}",
                f"{m.path.lna.f1 / 1e6:.3f}", f"{m.path.lna.f2 / 1e6:.2f}", f"{m.path.pins.rb / 1e3:.2f}",
                f"{m.path.pins.cb * 1e12:.2f}", f"{m.path.clip.low:+.3f}", f"{m.path.clip.high:+.3f}",
                f"{high_pass_tau(m.path.lna) * 1e6:.2f}", f"{abs(m.path.pin_transfer()):.4f}",
                f"{m.pins_extracted:.4f}"]
               for corner, m in model.items()]),
        "The high-pass time constant is Rf (Cf + (Cin + Cp) / (1 + A0)), the closed loop's pole near DC. The pins "
        "per volt of source are the 2 MHz transfer from the transducer's source to the pins, from the model's "
        "state equations and from the ac point of the clip block run on transistors, which checks the model's "
        "input network.",
    ]

    # figures
    burst, echo = echo_stimulus.bursts()[0], echo_stimulus.echoes()[0]
    ring_tau = 2 * fixture.lm / fixture.rm if fixture else math.nan
    parts += [
        heading("Figures", "-"),
        f"The echo bench runs twice, first with the burst alone and then with the burst and the echo, and the "
        f"model is run the same way. The second run less the first is the echo alone as the recovering amplifier "
        f"passes it, because the burst, the transducer's ring-down and the amplifier's own recovery tail cancel. "
        f"Both runs are resampled by a cubic spline onto a {GRID_STEP * 1e9:g} ns grid before they are "
        f"subtracted. The model's runs and the transistors' are measured alike, with titlna.measure.echo and the "
        f"windows of benches/echo_post.py.",
        f"The echo gain is the gain from the differential pins to the differential output at 2 MHz in the "
        f"settled window from {SETTLED[0] * 1e6:g} to {SETTLED[1] * 1e6:g} us, by synchronous demodulation of the "
        f"echo alone over whole periods.",
        f"The recovery is the time from the burst's end ({burst.end * 1e6:g} us) until the echo gain stays within "
        f"{TOLERANCE_DB:g} dB of that settled value. The gain is tracked in windows of two periods stepped by one "
        f"period, and the recovery is the end of the last window outside the band. It therefore comes in steps "
        f"of 0.5 us and is at least 1 us. Earlier versions of this record took the recovery as the time until "
        f"the output fell below {RECOVERY_OUTPUT * 1e3:.0f} mV. Because the burst's own output cancels in the "
        f"difference, the figure now measures when the amplifier passes an echo at its gain again, not when the "
        f"ringing output has decayed.",
        f"Much of what follows a burst is the transducer's own ring-down (Qm 8, an envelope time constant "
        f"2 Lm / Rm of {ring_tau * 1e6:.2f} us). It is measured on the pins of the burst-only run as the time "
        f"until the differential pin voltage stays below {ECHO_PINS * 1e3:.0f} mV, the echo's level.",
        f"The model can also run without its clip on the same stimulus, which gives the small-signal response. The "
        f"overload tail (model only) is the time from the burst's end until the model's output stays within "
        f"{OVERLOAD_BAND * 1e3:.0f} mV of that response, in the burst-only run. It is the charge that the clipped "
        f"stretch leaves on Cf, which decays with the high-pass time constant ({min(taus) * 1e6:.1f} to "
        f"{max(taus) * 1e6:.1f} us over the corners). The echo gain rejects this tail, but the ADC sees it.",
        f"The echo train is a single run, so it keeps the earlier definitions. Each echo's gain is demodulated "
        f"over six periods from 1.5 us after its start. The recovery is the time from the burst's end until the "
        f"differential output stays below {RECOVERY_OUTPUT * 1e3:.0f} mV, the output of a "
        f"{ECHO_PINS * 1e3:.0f} mV echo at the nominal 20 dB, up to the start of the burst's echo. The ring-down "
        f"and the overload tail are read in the same way up to the echo's start.",
        f"The model is taken as checked where its echo gain is within {model_gain['max']:g} dB of the "
        f"transistors' (the limit of the model_gain row) and its recovery within "
        f"{RECOVERY_AGREEMENT * 1e6:.1f} us, one step of the gain track and, for the train's level crossings, "
        f"one carrier period. Every echo gain is held to the main row ({main['min']:g} to {main['max']:g} dB). "
        f"An echo gain that is not back within {TOLERANCE_DB:g} dB by the end of the echo bench's record, or a "
        f"train burst after which the output has not recovered by the start of its echo, is a failure. The echo "
        f"bench's post script reads the same raw files, and its printed gain_db and recovery_us must equal this "
        f"record's to within {DECK_AGREEMENT_DB:g} dB and {POST_AGREEMENT_US:g} us.",
    ]

    # echo bench
    tags = sorted({run.tag for run in echo_runs.values()})
    times = [run.seconds for run in echo_runs.values() if run.seconds]
    took = (f" A corner took {min(times) / 60:.1f} to {max(times) / 60:.1f} minutes on {ECHO_CORES} cores for "
            f"the bench's six runs, the default run (connection 0) and each connection from 0 to 4 again; "
            f"the record reads the default run."
            if times else "")
    parts += [
        heading("Echo bench at the corners", "-"),
        f"The echo bench (benches/echo.sp) puts a {burst.level:.1f} V peak differential burst at the pins from "
        f"{burst.start * 1e6:g} to {burst.end * 1e6:g} us and, in its second run, a {echo.level * 1e3:g} mV echo "
        f"from the burst's end to the end of the {echo_stimulus.stop * 1e6:g} us record. The bench runs five "
        f"transducer connections. This record takes the balanced one (connection 0, the transducer floating "
        f"between the pins), which is the one the differential model describes. Blank is high from "
        f"{echo_stimulus.blank[0] * 1e6:.2f} to {echo_stimulus.blank[1] * 1e6:.2f} us (the middle of its edges), "
        f"and the model holds the gates and the output at 0 while it is high; the switch's resistance is read "
        f"by its own block run at each corner, and its charge injection is not modelled. "
        f"The extracted figures come from "
        f"``signoff sim {CONFIG} echo --corner CORNER`` ({', '.join(tags) or 'not run'}), "
        f"the model figures from the time-domain model at the same corner on the same stimulus.{took}",
    ]
    gains, recoveries = [], []
    for corner, m in model.items():
        mine = m.echo[0]
        run = echo_runs.get(corner)
        theirs = run.figures[0] if run and run.figures else None
        gains.append([corner, f"{mine.gain_db:.3f}", f"{theirs.gain_db:.3f}" if theirs else "not run",
                      signed(mine.gain_db - theirs.gain_db) if theirs else "–",
                      f"{m.burst_peak:.3f}", f"{run.printed['burst_pin_v']:.3f}" if theirs else "not run"])
        recoveries.append([corner, us(mine.recovery, NOT_RECOVERED),
                           us(theirs.recovery, NOT_RECOVERED) if theirs else "not run",
                           difference_us(mine.recovery, theirs.recovery) if theirs else "–",
                           us(mine.ring, NOT_RECOVERED), us(theirs.ring, NOT_RECOVERED) if theirs else "not run",
                           us(mine.overload, NOT_RECOVERED), f"{m.path.rs / 1e3:.2f}",
                           f"{m.path.rs * (m.path.lna.cin + m.path.lna.cf + m.path.lna.cp) * 1e9:.1f}"])
    measured = {corner: run for corner, run in echo_runs.items() if run.figures and corner in model}
    headers, rows = track_rows(model, measured)
    parts += [
        table(["corner", "echo gain model dB", "echo gain extracted dB", "difference dB", "burst peak model V",
               "burst peak extracted V"], gains),
        peak_note(model, measured),
        table(["corner", "recovery model us", "recovery extracted us", "difference us", "ring-down model us",
               "ring-down extracted us", "overload tail model us", "blank switch Rs kOhm (block run)", "Rs (Cin + Cf + Cp) ns"], recoveries),
        "The echo gain against the delay after the burst's end, in dB, from the gain track of each run (the delay "
        "is the end of each window of two periods):",
        table(headers, rows),
        differences_note(model, measured, burst),
        table(["corner", "slew model V/us", "slew extracted V/us"] + BENCH_WINDOWS,
              [[corner, f"{slew(model[corner].echo_record, burst.start, burst.end) / 1e6:.0f}",
                f"{slew(run.record, burst.start, burst.end) / 1e6:.0f}"]
               + [mv(value) for value in bench_differences(model[corner], run, burst)]
               for corner, run in measured.items()]),
    ]

    # echo trains with the model
    bursts, echoes = train_stimulus.bursts(), train_stimulus.echoes()
    parts += [
        heading("Echo trains with the model", "-"),
        f"The echo train (benches/echo_train.sp) holds {len(bursts)} bursts of {bursts[0].level:.1f} V peak "
        f"differential at the pins, each {(bursts[0].end - bursts[0].start) * 1e6:g} us long and "
        f"{(bursts[1].start - bursts[0].start) * 1e6:g} us apart, over {train_stimulus.stop * 1e3:g} ms. Each burst "
        f"is followed by an echo of its own delay and size, so the record shows the recovery against the time to "
        f"the echo and the gain over 40 dB of echo level. The bursts are those of the echo bench, and each echo "
        f"is a {(echoes[0].end - echoes[0].start) * 1e6:g} us tone of its own.",
        table(["burst", "burst start us", "echo start us", "echo after the burst's end us", "echo at the pins mV"],
              [[k + 1, f"{b.start * 1e6:g}", f"{e.start * 1e6:g}", f"{(e.start - b.end) * 1e6:g}",
                f"{e.level * 1e3:g}"] for k, (b, e) in enumerate(zip(bursts, echoes))]),
        f"The model figures at each corner come from the model run of this script on the train's stimulus. A 1 ms "
        f"record takes {max(m.train_seconds for m in model.values()):.1f} s or less on one core.",
    ]
    for name, key, fmt in (("Echo gain in dB (model)", "gain_db", lambda v: f"{v:.3f}"),
                           (f"Recovery below {RECOVERY_OUTPUT * 1e3:.0f} mV in us (model)", "recovery", us),
                           ("Overload tail in us (model)", "overload", us)):
        parts += [f"**{name}**",
                  table(["burst"] + list(model), [[k + 1] + [fmt(getattr(m.train[k], key)) for m in model.values()]
                                                  for k in range(len(bursts))])]

    spreads = {corner: [max(getattr(f, key) for f in m.train) - min(getattr(f, key) for f in m.train)
                        for key in ("gain_db", "recovery")]
               for corner, m in model.items() if all(f.recovery is not None for f in m.train)}
    if spreads:
        parts += [f"At every corner the model's figures repeat from burst to burst, the echo gain to within "
                  f"{max(s[0] for s in spreads.values()):.3f} dB and the recovery to within "
                  f"{max(max(s[1] for s in spreads.values()) * 1e6, 0.01):.2f} us. Each burst's tail has decayed long before "
                  f"the next burst, and the model is linear outside its clip, so neither the echo's delay nor its "
                  f"level moves its gain."]

    # train on transistors
    parts += [heading(f"Echo train on transistors at {TRAIN_CORNER}", "-")]
    if train_run is None or TRAIN_CORNER not in model:
        parts += [f"The comparison on the train at {TRAIN_CORNER} was not made (see Failures)."]
    else:
        took = f", which took {train_run.seconds / 60:.0f} minutes" if train_run.seconds else ""
        parts += [
            f"One transistor record of the whole train at {TRAIN_CORNER} checks the model on a long record: "
            f"``signoff sim {CONFIG} echo_train --corner {TRAIN_CORNER}`` ({train_run.tag}), finished "
            f"{train_run.finished}{took}. The deck prints each echo's gain by its own demodulation "
            f"(echo_gain_db_N), which agrees with this record's to within {DECK_AGREEMENT_DB:g} dB. The model "
            f"figures are from the model at {TRAIN_CORNER} on the same stimulus.",
        ]
        gains, recoveries = [], []
        for k, (mine, theirs) in enumerate(zip(model[TRAIN_CORNER].train, train_figures), start=1):
            gains.append([k, f"{echoes[k - 1].level * 1e3:g}", f"{mine.gain_db:.3f}", f"{theirs.gain_db:.3f}",
                          signed(mine.gain_db - theirs.gain_db)])
            recoveries.append([k, f"{(echoes[k - 1].start - bursts[k - 1].end) * 1e6:g}", us(mine.recovery),
                               us(theirs.recovery), difference_us(mine.recovery, theirs.recovery),
                               us(mine.ring), us(theirs.ring)])
        differences = [[k + 1] + [mv(value) for value in largest_differences(
            model[TRAIN_CORNER].train_record, train_run.record, train_windows(b, e, figures.recovery))]
            for k, (b, e, figures) in enumerate(zip(bursts, echoes, train_figures))]
        parts += [
            table(["burst", "echo mV", "echo gain model dB", "echo gain extracted dB", "difference dB"], gains),
            table(["burst", "echo after us", "recovery model us", "recovery extracted us", "difference us",
                   "ring-down model us", "ring-down extracted us"], recoveries),
            compression_note(model[TRAIN_CORNER].path.lna, echoes, train_figures),
            "The largest differences of the two output waveforms, model less extracted, in mV, in the burst, from "
            "its end to the extracted recovery, from there to the echo's start, and in the echo:",
            table(["burst"] + TRAIN_WINDOWS, differences),
        ]
        if plotted:
            parts += [f"The plot shows the differential output of both records over the whole train and, zoomed, "
                      f"around burst {plotted} and its echo.",
                      f".. image:: {PLOT.name}\n   :alt: echo train at {TRAIN_CORNER}, model and extracted"]

    parts += [heading("Failures", "-")]
    if failures:
        parts += ["\n".join(f"- {failure}" for failure in failures)]
    else:
        parts += ["None. Every run above ran and was read, every echo gain is within the main row, the echo "
                  "bench's echo gain came back within its record and every train burst recovered before its echo, "
                  "and the model agrees with the transistors within the tolerances stated under Figures."]
    DOC.write_text("\n\n".join(parts) + "\n")


# plot

def write_plot(model_record, transistor_record, stimulus, index):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tm, _, vm = model_record
    tx, _, vx = transistor_record
    burst, echo = stimulus.bursts()[index], stimulus.echoes()[index]
    figure, (whole, zoom, apart) = plt.subplots(3, 1, figsize=(8, 8), dpi=80,
                                                gridspec_kw={"height_ratios": [1.1, 1.1, 0.8]})
    extracted = f"extracted (echo_train bench, {TRAIN_CORNER})"
    modelled = f"model ({TRAIN_CORNER})"

    whole.plot(tx * 1e3, vx, lw=0.4, color="tab:blue", label=extracted)
    whole.plot(tm * 1e3, vm, lw=0.4, color="tab:orange", alpha=0.6, label=modelled)
    whole.set_xlim(0, stimulus.stop * 1e3)
    whole.set_ylim(-1.6, 1.6)
    whole.set_xlabel("time (ms)")
    whole.set_ylabel("vod (V)")
    whole.set_title(f"Echo train at {TRAIN_CORNER}, 1.0 V bursts at the pins and echoes of 0.2 to 20 mV")
    whole.legend(loc="upper center", ncol=2, fontsize=8, frameon=False)

    start, stop = burst.start - 1e-6, echo.end + 2e-6
    for t, v, color, name in ((tx, vx, "tab:blue", extracted), (tm, vm, "tab:orange", modelled)):
        inside = (t >= start) & (t <= stop)
        zoom.plot(t[inside] * 1e6, v[inside] * 1e3, lw=0.6, color=color, label=name)
    zoom.axhspan(-RECOVERY_OUTPUT * 1e3, RECOVERY_OUTPUT * 1e3, color="0.9", zorder=0,
                 label=f"±{RECOVERY_OUTPUT * 1e3:.0f} mV recovery level")
    level = 2.5 * max(echo.level * 10, RECOVERY_OUTPUT)
    zoom.set_xlim(start * 1e6, stop * 1e6)
    zoom.set_ylim(-level * 1e3, level * 1e3)
    zoom.set_ylabel("vod (mV)")
    zoom.set_title(f"Burst {index + 1} and its {echo.level * 1e3:g} mV echo (the clipped burst runs off the scale)")
    zoom.legend(loc="upper right", fontsize=8)

    # largest difference in each carrier period
    period = 1 / stimulus.carrier
    edges = np.arange(start, stop + period / 2, period)
    difference = np.abs(vm - np.interp(tm, tx, vx))
    bins = np.digitize(tm, edges) - 1
    worst = [np.max(difference[bins == k]) if np.any(bins == k) else np.nan for k in range(edges.size - 1)]
    apart.step(edges[:-1] * 1e6, np.maximum(worst, 1e-6) * 1e3, where="post", color="tab:red", lw=0.8,
               label="|model - extracted|, largest in each period")
    apart.axhline(OVERLOAD_BAND * 1e3, color="0.5", lw=0.6, ls="--", label=f"{OVERLOAD_BAND * 1e3:.0f} mV")
    apart.set_yscale("log")
    apart.set_xlim(start * 1e6, stop * 1e6)
    apart.set_xlabel("time (us)")
    apart.set_ylabel("difference (mV)")
    apart.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)


# main

def write_summary(model, echo_runs, train_figures, failures):
    """Headline figures for the datasheet, in build/records/echo_records.json."""
    def burst(figures):
        return [dataclasses.asdict(f) for f in figures]

    summary = {
        "command": "make echo-records",
        "corners": {corner: {"model_echo": burst(m.echo), "model_train": burst(m.train),
                             "extracted_echo": burst(echo_runs[corner].figures) if corner in echo_runs else None}
                    for corner, m in model.items()},
        "meaning": {
            "echo": f"connection 0; recovery is the time after the burst's end until the echo gain stays within "
                    f"{TOLERANCE_DB:g} dB of its settled value, from a burst-only and a burst-with-echo run",
            "train": f"recovery is the time after the burst's end until the output stays below "
                     f"{RECOVERY_OUTPUT * 1e3:.0f} mV, up to the echo's start",
        },
        "train_corner": TRAIN_CORNER,
        "extracted_train": burst(train_figures) if train_figures else None,
        "failures": failures,
    }
    SUMMARY.parent.mkdir(parents=True, exist_ok=True)
    SUMMARY.write_text(json.dumps(summary, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--models", type=Path, default=ROOT / "build" / "models",
                        help="the model bench's run folders, one per corner (make models)")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "echo_records",
                        help="where the block runs and the copies of the transistor records go")
    parser.add_argument("--reuse", action="store_true",
                        help="read the transistor records already copied to --runs instead of running them again")
    parser.add_argument("--plot-burst", type=int, default=4, help="burst of the train to zoom on, from 1")
    args = parser.parse_args()

    failures = []
    try:
        echo_stimulus = transient.Stimulus.from_deck(ECHO_DECK)
        train_stimulus = transient.Stimulus.from_deck(TRAIN_DECK)
        main_row = spec_row("main")
        model_gain = spec_row("model_gain")
    except (ModelError, RecordError) as error:
        sys.exit(f"echo_records: {error}")
    missing = [corner for corner in CORNERS if not (args.models / corner / "model.json").is_file()]
    if missing:
        sys.exit(f"echo_records: no model run for {', '.join(missing)} in {args.models}; run `make models`")

    # the long transistor train runs beside everything else, one ngspice
    train_out = args.runs / TRAIN_CORNER
    sims = args.runs / "sims"
    train_sim = None
    if not args.reuse:
        shutil.rmtree(args.runs, ignore_errors=True)
        train_sim = start_sim("echo_train", TRAIN_CORNER, train_out, sims, 1)

    model, echo_runs = {}, {}
    release = echo_stimulus.bursts()[0].end
    echo_raws, echo_logs = ("echo_burst.raw", "echo.raw"), ("run.log", "post.log")
    for corner in CORNERS:
        out = args.runs / corner
        try:
            model[corner] = model_corner(corner, args.models, args.runs, echo_stimulus, train_stimulus)
        except (ModelError, RecordError) as error:
            failures.append(f"model at {corner}: {error}")
        try:
            if args.reuse:
                run = collect("echo", corner, out, echo_raws, echo_logs)
            else:
                started = start_sim("echo", corner, out, sims, ECHO_CORES)
                run = finish_sim("echo", corner, out, sims, echo_raws, echo_logs, *started)
            run.burst_record = read_record(run.raws["echo_burst.raw"])
            run.record = read_record(run.raws["echo.raw"])
            run.track = echo_track(run.burst_record, run.record, release, echo_stimulus.carrier)
            run.figures = [bench_figures(run.burst_record, run.track, release)]
            echo_runs[corner] = run
            check_post(run)
        except (RecordError, ModelError) as error:
            failures.append(f"echo bench at {corner}: {error}")
        print(f"echo_records: {corner} done", flush=True)

    train_run, train_figures, transistor_train = None, None, None
    try:
        if args.reuse:
            train_run = collect("echo_train", TRAIN_CORNER, train_out, ("echo_train.raw",), ("run.log",))
        else:
            train_run = finish_sim("echo_train", TRAIN_CORNER, train_out, sims, ("echo_train.raw",), ("run.log",),
                                   *train_sim)
        transistor_train = train_run.record = read_record(train_run.raws["echo_train.raw"])
        train_figures = record_figures(train_stimulus, transistor_train)
        for k, figures in enumerate(train_figures, start=1):
            printed = train_run.printed.get(f"echo_gain_db_{k}")
            if printed is None:
                raise RecordError(f"the echo_train deck printed no echo_gain_db_{k}")
            if abs(printed - figures.gain_db) > DECK_AGREEMENT_DB:
                raise RecordError(f"echo {k}: the deck's gain {printed:.4f} dB and the record's "
                                  f"{figures.gain_db:.4f} dB differ")
    except (RecordError, ModelError) as error:
        failures.append(f"echo train at {TRAIN_CORNER} on transistors: {error}")
        train_run = None

    # misses
    def judge(where, figures, extracted, unrecovered):
        for k, (f, x) in enumerate(zip(figures, extracted or [None] * len(figures)), start=1):
            burst = f"{where}, burst {k}" if len(figures) > 1 else where
            if not main_row["min"] <= f.gain_db <= main_row["max"]:
                failures.append(f"{burst}: echo gain {f.gain_db:.3f} dB is outside the main row")
            if f.recovery is None:
                failures.append(f"{burst}: {unrecovered}")
            if x is None:
                continue
            if abs(f.gain_db - x.gain_db) > model_gain["max"]:
                failures.append(f"{burst}: the model's echo gain is {f.gain_db - x.gain_db:+.3f} dB off the "
                                f"transistors'")
            if (f.recovery is not None and x.recovery is not None
                    and abs(f.recovery - x.recovery) > RECOVERY_AGREEMENT + 1e-12):
                failures.append(f"{burst}: the model's recovery is {(f.recovery - x.recovery) * 1e6:+.2f} us off "
                                f"the transistors'")

    bench_miss = f"the echo gain is not back within {TOLERANCE_DB:g} dB of its settled value by the end of the record"
    train_miss = f"the output has not recovered below {RECOVERY_OUTPUT * 1e3:.0f} mV by the start of the echo"
    for corner, run in echo_runs.items():
        judge(f"echo bench at {corner} (extracted)", run.figures, None, bench_miss)
    for corner, m in model.items():
        run = echo_runs.get(corner)
        judge(f"echo bench at {corner} (model)", m.echo, run.figures if run else None, bench_miss)
        judge(f"echo train at {corner} (model)", m.train,
              train_figures if corner == TRAIN_CORNER and train_figures else None, train_miss)
    if train_figures:
        judge(f"echo train at {TRAIN_CORNER} (extracted)", train_figures, None, train_miss)

    plotted = None
    if transistor_train is not None and TRAIN_CORNER in model:
        write_plot(model[TRAIN_CORNER].train_record, transistor_train, train_stimulus, args.plot_burst - 1)
        plotted = args.plot_burst
    else:
        PLOT.unlink(missing_ok=True)
        failures.append(f"{PLOT.name} was not made, for want of the train on transistors or the model at {TRAIN_CORNER}")

    write_record(model, echo_runs, train_run, train_figures, failures, echo_stimulus, train_stimulus, plotted)
    write_summary(model, echo_runs, train_figures, failures)
    print(f"echo_records: wrote {DOC.relative_to(ROOT)}" + (f" and {PLOT.relative_to(ROOT)}" if plotted else ""))
    if failures:
        for failure in failures:
            print(f"echo_records: FAIL {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
