"""Long records of the receive path at one corner: the transducer, the pins' load and the closed loop.

Every quantity is differential (inp - inn, gp - gn, outp - outn); each element's value is
one side's. The state is x = (i, vcm, vid, vgd, vx, vod): the motional current, the voltage
on Cm, the pins, the gates, the OTA's fast node and its output. With the source vs,

    Lm i'   = vs - vcm - Rm i - vid                                    motional arm
    Cm vcm' = i
    C0 vid' + (Cb vid' + vid / Rb + Cin (vid' - vgd')) / 2 = i          pins: C0 across, inbias and Cin per pin
    Cin (vid' - vgd') + Cf (vod' - vgd') + (vod - vgd) / Rf = Cp vgd'   KCL at the gates
    vx'  / w2 = -A0 vgd - vx                                            OTA, fast pole
    vod' / w1 = vx - vod                                                OTA, dominant pole at the output

so that E x' = F x + g vs, and vod = -A(s) vgd with the fitted two-pole A(s). While blank is
high each side's switch ties its gate to its output through Rs, 0.2 to 8 kOhm over the corners (blank block run),
and the OTA holds the pair at its common mode, so the model holds vgd = vod = 0: Rs (Cin + Cf + Cp)
is 4 to 160 ns against microseconds of blank. An OTA held as a voltage source behind Rs would put a pole at
1 / (Rs Cgate) inside its unity-gain band, which the transistors do not have, because the gates'
capacitance loads the real output stage. The output
holds at the swing limits: while it is clipped and the drive pushes further, its
integrator stops (vod' = 0), so it cannot wind up, and it leaves the limit as soon as the
drive turns. The switch's charge injection at blank's fall is not modelled; it is mostly common
mode, and this model is differential. The record is integrated with the trapezoidal rule at a fixed step, which is
A-stable for the OTA's second pole near 30 MHz.
"""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from titlna.measure import MeasurementError
from titlna.measure.raw import read_raw
from titlna.model import ModelError, decks
from titlna.model.lna import Lna

F_REF = 2e6
STEP = 5e-9
BLOCK_DECKS = ("pins", "clip", "blank")
STATES = ("i", "vcm", "vid", "vgd", "vx", "vod")
PINS, GATES, OUT = STATES.index("vid"), STATES.index("vgd"), STATES.index("vod")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def _deck_lines(path):
    """The lines of a deck with its continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such deck")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


# transducer

@dataclasses.dataclass
class Transducer:
    c0: float
    rm: float
    lm: float
    cm: float

    @classmethod
    def from_fixture(cls, path):
        """The Butterworth-Van Dyke elements of the bench fixture."""
        values = {}
        for line in _deck_lines(path):
            fields = line.split()
            if fields and fields[0].lower() in ("c0", "rm", "lm", "cm"):
                values[fields[0].lower()] = spice_number(fields[3])
        missing = [name for name in ("c0", "rm", "lm", "cm") if name not in values]
        if missing:
            raise ModelError(f"{path}: no transducer element {', '.join(missing)}")
        return cls(**values)


# stimulus

@dataclasses.dataclass
class Pulse:
    start: float
    end: float
    level: float    # V peak at the pins


@dataclasses.dataclass
class Stimulus:
    """The source of an echo deck: a carrier under a burst and an echo envelope, calibrated at the pins."""
    carrier: float
    stop: float
    burst_time: np.ndarray
    burst_level: np.ndarray     # V peak at the pins
    echo_time: np.ndarray
    echo_level: np.ndarray
    blank: tuple = ()           # (on, off) in s, while the blank switches conduct

    @classmethod
    def from_deck(cls, path):
        lines = _deck_lines(path)
        text = "\n".join(lines)

        def pwl(source):
            for line in lines:
                fields = line.split(None, 3)
                if len(fields) == 4 and fields[0].lower() == source:
                    match = re.match(r"pwl\s*\(([^)]*)\)", fields[3].strip(), re.IGNORECASE)
                    if match:
                        values = [spice_number(token) for token in match[1].split()]
                        if len(values) < 4 or len(values) % 2:
                            raise ModelError(f"{path}: {source} has an odd or short pwl")
                        points = np.array(values).reshape(-1, 2)
                        if np.any(np.diff(points[:, 0]) <= 0):
                            raise ModelError(f"{path}: {source} has a pwl whose times do not rise")
                        return points[:, 0], points[:, 1]
            raise ModelError(f"{path}: no pwl source {source}")

        def pins(name):
            match = re.search(rf"^let {name} = (\S+)/pins\s*$", text, re.MULTILINE)
            if not match:
                raise ModelError(f"{path}: no 'let {name} = .../pins' line")
            return spice_number(match[1])

        def blank():
            # vblank's pwl: a level of 0 is low; any other, a number or the deck's {blanked*vdd}, is high
            for line in lines:
                fields = line.split(None, 3)
                if len(fields) == 4 and fields[0].lower() == "vblank":
                    match = re.match(r"pwl\s*\(([^)]*)\)", fields[3].strip(), re.IGNORECASE)
                    if not match:
                        raise ModelError(f"{path}: vblank is not a pwl source")
                    tokens = re.findall(r"\{[^}]*\}|\S+", match[1])
                    if len(tokens) < 4 or len(tokens) % 2:
                        raise ModelError(f"{path}: vblank has an odd or short pwl")
                    times = [spice_number(token) for token in tokens[0::2]]
                    high = [not re.fullmatch(r"0+(\.0*)?", token) for token in tokens[1::2]]
                    # the switches turn at the middle of each edge
                    edges = [(times[k] + times[k + 1]) / 2 for k in range(len(times) - 1) if high[k] != high[k + 1]]
                    if high[0] or high[-1] or len(edges) != 2:
                        raise ModelError(f"{path}: vblank must rise once and fall once")
                    return tuple(edges)
            return ()

        carrier = re.search(r"sin\(2\*pi\*(\S+?)\*time\)", text)
        tran = re.search(r"^tran\s+(\S+)\s+(\S+)", text, re.MULTILINE)
        if not carrier or not tran:
            raise ModelError(f"{path}: no carrier or no tran line")
        burst_time, burst = pwl("vburst")
        echo_time, echo = pwl("vecho")
        return cls(spice_number(carrier[1]), spice_number(tran[2]),
                   burst_time, pins("ab") * burst, echo_time, pins("ae") * echo, blank())

    def blanked(self, t):
        """True at each time while the blank switches conduct."""
        t = np.asarray(t, dtype=float)
        if not self.blank:
            return np.zeros(t.shape, dtype=bool)
        return (t >= self.blank[0]) & (t < self.blank[1])

    def envelope(self, t):
        """Peak amplitude at the pins that the source is calibrated for, at each time."""
        return (np.interp(t, self.burst_time, self.burst_level, left=0.0, right=0.0)
                + np.interp(t, self.echo_time, self.echo_level, left=0.0, right=0.0))

    @staticmethod
    def _pulses(times, levels):
        """Each stretch where the envelope leaves zero and returns to it, with its peak."""
        pulses, start = [], None
        for k in range(1, len(times)):
            if levels[k - 1] == 0 and levels[k] != 0:
                start = k - 1
            elif levels[k - 1] != 0 and levels[k] == 0 and start is not None:
                pulses.append(Pulse(float(times[start]), float(times[k]), float(np.max(np.abs(levels[start:k + 1])))))
                start = None
        return pulses

    def without_echo(self):
        """The same stimulus with the echo level at zero, the first run of the echo bench."""
        return dataclasses.replace(self, echo_level=np.zeros_like(self.echo_level))

    def bursts(self):
        return self._pulses(self.burst_time, self.burst_level)

    def echoes(self):
        return self._pulses(self.echo_time, self.echo_level)


# pin load and swing limits from the block runs

@dataclasses.dataclass
class PinLoad:
    rb: float       # ohm, each pin to vss
    cb: float       # F


@dataclasses.dataclass
class Clip:
    low: float      # V, differential output
    high: float


def block_runs(models, folder, root):
    """Run the pins and clip block decks on the netlists of the model's run in ``models``."""
    models, folder, root = Path(models), Path(folder), Path(root)
    header, netlist = models / "header.spice", models / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    decks.spiceinit(header, folder)
    for name in BLOCK_DECKS:
        decks.prepare(root / "benches" / "model" / f"{name}.sp", header, netlist, root, folder / f"{name}.sp")
        decks.run(f"{name}.sp", folder)


def _raw(folder, name, require, deck):
    try:
        return read_raw(Path(folder) / name, require=require, newer_than=Path(folder) / deck)
    except MeasurementError as error:
        raise ModelError(str(error)) from error


def pin_load(folder):
    """Rb and Cb of one pin at 2 MHz, from the current that the driven pin takes."""
    raw = _raw(folder, "pins.raw", ("frequency", "i(vin)"), "pins.sp")
    freq = raw["frequency"]
    if not freq[0] <= F_REF <= freq[-1]:
        raise ModelError("pins.raw: the sweep does not cover 2 MHz")
    y = -raw["i(vin)"]
    x = np.log10(freq)
    g = np.interp(math.log10(F_REF), x, y.real)
    b = np.interp(math.log10(F_REF), x, y.imag)
    if not (g > 0 and b > 0):
        raise ModelError(f"pins.raw: the pin load is not a resistor and capacitor (G {g:.3g}, B {b:.3g})")
    return PinLoad(rb=float(1 / g), cb=float(b / (2 * math.pi * F_REF)))


def blank_switch(folder):
    """Rs of one side's blank switch at 2 MHz: the gate's conductance with blank high less that with it low."""
    currents = {}
    for level in ("low", "high"):
        raw = _raw(folder, f"blank_{level}.raw", ("frequency", "i(vfgp)"), "blank.sp")
        freq = raw["frequency"]
        if not freq[0] <= F_REF <= freq[-1]:
            raise ModelError(f"blank_{level}.raw: the sweep does not cover 2 MHz")
        currents[level] = np.interp(F_REF, freq, raw["i(vfgp)"].real)
    g = -(currents["high"] - currents["low"])
    if not g > 0:
        raise ModelError(f"blank.raw: blank high does not close the switch (G {g:.3g} S)")
    return float(1 / g)


def clip_levels(folder, gain):
    """The extremes of the output while the burst's envelope is flat, which must be clipped."""
    raw = _raw(folder, "clip.raw", ("time", "vod", "vid", "v(burst)"), "clip.sp")
    flat = raw["v(burst)"] >= 1 - 1e-9
    if np.count_nonzero(flat) < 100:
        raise ModelError("clip.raw: the burst's flat part has too few points")
    low, high = float(np.min(raw["vod"][flat])), float(np.max(raw["vod"][flat]))
    linear = gain * float(np.max(np.abs(raw["vid"][flat])))
    if not (low < 0 < high) or max(high, -low) > 0.5 * linear:
        raise ModelError(f"clip.raw: the output ({low:.3g} to {high:.3g} V) is not clipped "
                         f"against its linear {linear:.3g} V peak")
    return Clip(low=low, high=high)


# state equations

@dataclasses.dataclass
class ReceivePath:
    lna: Lna
    transducer: Transducer
    pins: PinLoad
    clip: Clip | None       # None for the small-signal path
    rs: float = math.inf    # ohm, one side's blank switch while it conducts

    def matrices(self):
        """E, F and g of E x' = F x + g vs."""
        n, d, p = self.lna, self.transducer, self.pins
        w1, w2 = 2 * math.pi * n.f1, 2 * math.pi * n.f2
        i, vcm, vid, vgd, vx, vod = range(6)
        e = np.zeros((6, 6))
        f = np.zeros((6, 6))
        g = np.zeros(6)

        # motional arm
        e[i, i] = d.lm
        f[i, i], f[i, vcm], f[i, vid], g[i] = -d.rm, -1.0, -1.0, 1.0
        e[vcm, vcm] = d.cm
        f[vcm, i] = 1.0

        # pins
        e[vid, vid] = d.c0 + (p.cb + n.cin) / 2
        e[vid, vgd] = -n.cin / 2
        f[vid, i], f[vid, vid] = 1.0, -1 / (2 * p.rb)

        # gates
        e[vgd, vid] = -n.cin
        e[vgd, vgd] = n.cin + n.cf + n.cp
        e[vgd, vod] = -n.cf
        f[vgd, vgd], f[vgd, vod] = -1 / n.rf, 1 / n.rf

        # OTA
        e[vx, vx] = 1 / w2
        f[vx, vgd], f[vx, vx] = -n.a0, -1.0
        e[vod, vod] = 1 / w1
        f[vod, vx], f[vod, vod] = 1.0, -1.0
        return e, f, g

    def response(self, freq):
        """Small-signal state per volt of source at each frequency, one row per frequency."""
        e, f, g = self.matrices()
        return np.array([np.linalg.solve(2j * math.pi * fr * e - f, g) for fr in np.atleast_1d(freq)])

    def pin_transfer(self, f=F_REF):
        """vid / vs: the source calibration, as the echo decks do it with an ac point."""
        return complex(self.response(f)[0][PINS])

    def gain(self, f=F_REF):
        """vod / vid from the state equations; equals Lna.gain."""
        x = self.response(f)[0]
        return complex(x[OUT] / x[PINS])

    def source(self, stimulus, t):
        return stimulus.envelope(t) / abs(self.pin_transfer(stimulus.carrier)) * np.sin(2 * math.pi * stimulus.carrier * t)

    def simulate(self, stimulus, step=STEP, stop=None):
        """Trapezoidal record of the stimulus from rest: time, vid, vod and the source."""
        stop = stimulus.stop if stop is None else stop
        t = np.arange(int(round(stop / step)) + 1) * step
        vs = self.source(stimulus, t)
        return t, *self.integrate(vs, step, stimulus.blanked(t)), vs

    def _steps(self, step, blanked):
        """The free and the clipped trapezoidal step as (a_free, b_free, a_held, b_held, c_held).

        Blanked, the gate and output rows become vgd1 = 0 and vod1 = 0, where the clip never acts.
        """
        e, f, g = self.matrices()

        # free step: (E - h/2 F) x1 = (E + h/2 F) x0 + h/2 g (u0 + u1)
        left, right, drive = e - step / 2 * f, e + step / 2 * f, step / 2 * g
        if blanked:
            for row in (GATES, OUT):
                left[row] = 0.0
                left[row, row] = 1.0
                right[row] = 0.0
                drive[row] = 0.0
            a_free, b_free = np.linalg.solve(left, right), np.linalg.solve(left, drive)
            return a_free, b_free, a_free, b_free, np.zeros(6)
        a_free, b_free = np.linalg.solve(left, right), np.linalg.solve(left, drive)

        # clipped step: the output row becomes vod1 = limit
        held = left.copy()
        held[OUT] = 0.0
        held[OUT, OUT] = 1.0
        right_held = right.copy()
        right_held[OUT] = 0.0
        g_held = drive.copy()
        g_held[OUT] = 0.0
        a_held = np.linalg.solve(held, right_held)
        b_held = np.linalg.solve(held, g_held)
        c_held = np.linalg.solve(held, np.eye(6)[OUT])
        return a_free, b_free, a_held, b_held, c_held

    def integrate(self, vs, step, blanked=None):
        """vid and vod for the source vs; blanked, one flag a sample, holds the gates and the output at 0."""
        blanked = np.zeros(vs.size, dtype=bool) if blanked is None else np.asarray(blanked, dtype=bool)
        if blanked.shape != vs.shape:
            raise ModelError("the blank flags and the source differ in length")
        steps = {False: self._steps(step, False)}
        if blanked.any():
            if not math.isfinite(self.rs):
                raise ModelError("the stimulus blanks the gates, but the path has no blank switch")
            steps[True] = self._steps(step, True)

        low, high = (-math.inf, math.inf) if self.clip is None else (self.clip.low, self.clip.high)
        x = np.zeros(6)
        vid = np.empty(vs.size)
        vod = np.empty(vs.size)
        vid[0] = vod[0] = 0.0
        drive = vs[:-1] + vs[1:]
        for k in range(drive.size):
            a_free, b_free, a_held, b_held, c_held = steps[bool(blanked[k + 1])]
            nxt = a_free @ x + b_free * drive[k]
            if nxt[OUT] > high:
                nxt = a_held @ x + b_held * drive[k] + c_held * high
            elif nxt[OUT] < low:
                nxt = a_held @ x + b_held * drive[k] + c_held * low
            x = nxt
            vid[k + 1] = x[PINS]
            vod[k + 1] = x[OUT]
        return vid, vod


def load(models, folder, root, fixture="benches/fixture.inc"):
    """The receive path at the corner whose model run was copied to ``models``, with the block runs in ``folder``."""
    lna = Lna.load(Path(models) / "model.json")
    block_runs(models, folder, root)
    return ReceivePath(lna, Transducer.from_fixture(Path(root) / fixture), pin_load(folder),
                       clip_levels(folder, lna.cin / lna.cf), blank_switch(folder))


# measures of a record

def demodulate(t, v, f, start, stop):
    """Complex amplitude of the tone f in v over start..stop (a whole number of periods), trapezoidal."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 20:
        raise ModelError(f"fewer than 20 points from {start:.4g} to {stop:.4g} s")
    ts = np.r_[start, t[inside], stop]
    vs = np.r_[np.interp(start, t, v), v[inside], np.interp(stop, t, v)]
    keep = np.r_[True, np.diff(ts) > 0]
    ts, vs = ts[keep], vs[keep]
    product = vs * np.exp(-2j * math.pi * f * ts)
    return complex(2 * np.sum((product[1:] + product[:-1]) / 2 * np.diff(ts)) / (stop - start))


def echo_gain_db(t, vid, vod, echo, carrier, settle=1.5e-6, periods=6):
    """Gain of one echo by synchronous demodulation over six periods from 1.5 us after its start."""
    start = echo.start + settle
    stop = start + periods / carrier
    if stop > echo.end:
        raise ModelError(f"the echo at {echo.start * 1e6:.2f} us is too short for {periods} periods")
    pins = abs(demodulate(t, vid, carrier, start, stop))
    if pins == 0:
        raise ModelError(f"no echo at the pins at {echo.start * 1e6:.2f} us")
    return 20 * math.log10(abs(demodulate(t, vod, carrier, start, stop)) / pins)


def settling(t, v, start, stop, level):
    """Time after start from which |v| stays below level up to stop, None if it is above at stop."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2 or t[0] > start or t[-1] < stop:
        raise ModelError(f"the record does not cover {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    ts, vs = t[inside], np.abs(v[inside])
    above = np.nonzero(vs >= level)[0]
    if above.size == 0:
        return 0.0
    last = above[-1]
    if last == ts.size - 1:
        return None
    crossing = ts[last] + (vs[last] - level) / (vs[last] - vs[last + 1]) * (ts[last + 1] - ts[last])
    return float(crossing - start)
