import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from titlna.model import ModelError, transient  # noqa: E402
from titlna.model.lna import Lna  # noqa: E402
from titlna.model.transient import Clip, PinLoad, ReceivePath, Stimulus, Transducer  # noqa: E402

CLIP = Clip(low=-0.99, high=1.04)


def make_lna():
    return Lna(corner="tt", cin=10.5e-12, cf=1.0e-12, rf=2.75e6, cp=6.0e-12, a0=462.0, f1=8.4e5, f2=3.18e7,
               vn_white=4.4e-9, vn_corner=1.3e6, shares={"input devices": 1.0},
               psrr_freq=[1e5, 1e6, 1e7], psrr_db=[90.0, 89.0, 84.0], hd=(10.0, 0.007, -6.0))


def make_path(clip=CLIP, rs=math.inf):
    return ReceivePath(make_lna(), Transducer(c0=470e-12, rm=200.0, lm=127e-6, cm=49.7e-12),
                       PinLoad(rb=20e3, cb=20e-12), clip, rs)


def burst(level, length, stop, echo=None):
    """A 2 MHz burst from t = 0 with 0.25 us edges, and optionally an echo (start, level)."""
    echo_time, echo_level = np.array([0.0, stop]), np.zeros(2)
    if echo:
        start, amplitude = echo
        echo_time = np.array([start, start + 0.25e-6, start + 4.75e-6, start + 5e-6])
        echo_level = np.array([0.0, amplitude, amplitude, 0.0])
    return Stimulus(2e6, stop, np.array([0.0, 0.25e-6, length - 0.25e-6, length]), np.array([0.0, level, level, 0.0]),
                    echo_time, echo_level)


# small signal

def test_state_equations_give_the_closed_loop_gain():
    path = make_path()
    for f in (1e5, 2e6, 1e7):
        assert path.gain(f) == pytest.approx(complex(path.lna.gain(f)), rel=1e-9)


def test_small_signal_record_has_the_models_2mhz_gain():
    path = make_path(clip=None)
    stimulus = burst(1e-3, 40e-6, 40e-6)
    t, vid, vod, _ = path.simulate(stimulus)
    start, stop = 36e-6, 39e-6
    gain = abs(transient.demodulate(t, vod, 2e6, start, stop)) / abs(transient.demodulate(t, vid, 2e6, start, stop))
    assert 20 * math.log10(gain) == pytest.approx(float(path.lna.gain_db(2e6)), abs=0.05)


def test_source_is_calibrated_at_the_pins():
    # Qm 8 settles well within 40 us. The trapezoidal rule moves the resonance by (w h)^2 / 12,
    # 3.3e-4 of its frequency at 5 ns, which puts the pins 0.24 % high; at 2.5 ns it is a quarter of that.
    path = make_path(clip=None)
    for step, error in ((5e-9, 3e-3), (2.5e-9, 0.8e-3)):
        t, vid, _, _ = path.simulate(burst(1e-3, 40e-6, 40e-6), step=step)
        assert abs(transient.demodulate(t, vid, 2e6, 36e-6, 39e-6)) == pytest.approx(1e-3, rel=error)


# clip

def test_record_with_the_clip_stays_within_the_limits():
    t, _, vod, _ = make_path().simulate(burst(1.0, 5e-6, 20e-6))
    assert np.max(vod) <= CLIP.high
    assert np.min(vod) >= CLIP.low
    assert np.max(vod) == CLIP.high and np.min(vod) == CLIP.low


def test_limits_beyond_the_swing_leave_the_record_linear():
    stimulus = burst(0.05, 5e-6, 20e-6)
    _, _, free, _ = make_path(clip=None).simulate(stimulus)
    _, _, held, _ = make_path(clip=Clip(low=-2.0, high=2.0)).simulate(stimulus)
    assert np.max(np.abs(free)) < 2.0
    assert np.array_equal(free, held)


def test_clipped_output_rejoins_the_linear_one_after_the_burst():
    # The output integrator is held at the limit, so what the clip leaves behind is only the
    # charge on Cf, which decays with the loop's high-pass time constant Rf (Cf + (Cin + Cp) / (1 + A0)).
    # Later the pins' own slow mode through Rb and C0 takes over.
    stimulus = burst(1.0, 5e-6, 30e-6)
    t, _, free, _ = make_path(clip=None).simulate(stimulus)
    _, _, held, _ = make_path().simulate(stimulus)
    lna = make_lna()
    tau = lna.rf * (lna.cf + (lna.cin + lna.cp) / (1 + lna.a0))

    def residual(start):
        period = (t >= start) & (t < start + 0.5e-6)
        return float(np.mean(held[period] - free[period]))

    assert 10e-6 / math.log(residual(15e-6) / residual(25e-6)) == pytest.approx(tau, rel=0.03)
    assert np.max(np.abs(held[t > 20e-6] - free[t > 20e-6])) < 0.5e-3


def test_demodulation_needs_enough_points():
    t = np.linspace(0, 10e-6, 11)
    with pytest.raises(ModelError):
        transient.demodulate(t, np.sin(2 * math.pi * 2e6 * t), 2e6, 0.0, 3e-6)


# measures of a record

def test_demodulation_of_a_known_tone():
    t = np.arange(0, 10e-6, 2e-9)
    v = 0.3 * np.cos(2 * math.pi * 2e6 * t + 0.7) + 0.05
    amplitude = transient.demodulate(t, v, 2e6, 2e-6, 5e-6)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=1e-3)


def test_settling_of_a_decaying_tone():
    # |v| = e^(-t/tau) |sin|: the last crossing of the level lies within a period before tau ln(1/level)
    tau, level = 1.27e-6, 2e-3
    t = np.arange(0, 20e-6, 1e-9)
    v = np.exp(-t / tau) * np.sin(2 * math.pi * 2e6 * t)
    settled = transient.settling(t, v, 0.0, 19e-6, level)
    assert tau * math.log(1 / level) - 0.5e-6 < settled <= tau * math.log(1 / level)
    assert transient.settling(t, v, 0.0, 5.1e-6, level) is None
    with pytest.raises(ModelError):
        transient.settling(t, v, 0.0, 30e-6, level)


def test_echo_gain_of_the_echo_bench_stimulus():
    stimulus = Stimulus.from_deck(ROOT / "benches" / "echo.sp")
    t = np.arange(0, stimulus.stop, 5e-9)
    vid = 2e-3 * np.sin(2 * math.pi * 2e6 * t)
    vod = 10 * vid
    assert transient.echo_gain_db(t, vid, vod, stimulus.echoes()[0], 2e6) == pytest.approx(20.0, abs=1e-9)


# decks and fixture

def test_stimulus_of_the_echo_deck():
    stimulus = Stimulus.from_deck(ROOT / "benches" / "echo.sp")
    assert stimulus.carrier == 2e6
    assert stimulus.stop == pytest.approx(31e-6)
    (one,) = stimulus.bursts()
    (echo,) = stimulus.echoes()
    assert (one.start, one.end, one.level) == pytest.approx((0.0, 5e-6, 1.0))
    assert (echo.start, echo.end, echo.level) == pytest.approx((5e-6, 31e-6, 2e-3))
    assert stimulus.envelope(np.array([2e-6, 27e-6, 40e-6])) == pytest.approx([1.0, 2e-3, 0.0])


def test_blank_of_the_echo_deck():
    # the deck raises blank at 5.2 us, 0.2 us after the driver's last edge, and drops it at 9.5 us
    stimulus = Stimulus.from_deck(ROOT / "benches" / "echo.sp")
    assert stimulus.blank == pytest.approx((5.2025e-6, 9.4975e-6))
    assert list(stimulus.blanked(np.array([5.1e-6, 5.3e-6, 9.4e-6, 9.6e-6]))) == [False, True, True, False]
    # the train deck has no blank
    assert Stimulus.from_deck(ROOT / "benches" / "echo_train.sp").blank == ()


@pytest.mark.parametrize("pwl", ["pwl(0 0 1u 1.2 2u 1.2)", "pwl(0 0 1u 1.2 2u 0 3u 1.2 4u 0)", "pwl(0 0 1u)"])
def test_blank_that_does_not_rise_and_fall_once_fails(tmp_path, pwl):
    deck = (ROOT / "benches" / "echo.sp").read_text()
    lines = [f"vblank blanksrc 0 {pwl}" if line.startswith("vblank ") else line for line in deck.splitlines()]
    (tmp_path / "echo.sp").write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="vblank"):
        Stimulus.from_deck(tmp_path / "echo.sp")


def test_blank_holds_the_gates_and_the_output():
    # a small burst, blank from 3 to 8 us: while it is high the gates and the output sit at 0 and Cin
    # follows the pins; afterwards the gain is back, and what the pins held at blank's fall decays away
    path = dataclasses.replace(make_path(clip=None), rs=500.0)
    stimulus = dataclasses.replace(burst(1e-3, 40e-6, 40e-6), blank=(3e-6, 8e-6))
    t, vid, vod, _ = path.simulate(stimulus)
    inside = (t > 3e-6 + 5e-9) & (t < 8e-6)
    assert np.all(vod[inside] == 0.0)
    assert np.max(np.abs(vid[inside])) > 0.5e-3
    late = abs(transient.demodulate(t, vod, 2e6, 36e-6, 39e-6)) / abs(transient.demodulate(t, vid, 2e6, 36e-6, 39e-6))
    assert 20 * math.log10(late) == pytest.approx(float(path.lna.gain_db(2e6)), abs=0.05)


def test_blank_without_a_switch_fails():
    stimulus = dataclasses.replace(burst(1e-3, 10e-6, 10e-6), blank=(3e-6, 8e-6))
    with pytest.raises(ModelError, match="no blank switch"):
        make_path(clip=None).simulate(stimulus)


def test_echo_deck_without_its_echo():
    stimulus = Stimulus.from_deck(ROOT / "benches" / "echo.sp")
    quiet = stimulus.without_echo()
    assert quiet.echoes() == []
    assert quiet.bursts() == stimulus.bursts()
    assert quiet.envelope(np.array([2e-6, 27e-6])) == pytest.approx([1.0, 0.0])
    assert stimulus.echoes()[0].level == pytest.approx(2e-3)


def test_stimulus_of_the_echo_train():
    stimulus = Stimulus.from_deck(ROOT / "benches" / "echo_train.sp")
    bursts, echoes = stimulus.bursts(), stimulus.echoes()
    assert stimulus.stop >= 1e-3
    assert len(bursts) == len(echoes) == 10
    assert all(b.level == pytest.approx(1.0) and b.end - b.start == pytest.approx(5e-6) for b in bursts)
    assert all(20e-6 - 1e-12 <= e.start - b.end <= 30e-6 + 1e-12 for b, e in zip(bursts, echoes))
    assert echoes[0].level == pytest.approx(2e-3)


def test_deck_without_its_sources_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\nvburst burst 0 pwl(0 0 1u)\n.end\n")
    with pytest.raises(ModelError):
        Stimulus.from_deck(tmp_path / "deck.sp")
    with pytest.raises(ModelError):
        Stimulus.from_deck(tmp_path / "none.sp")


def test_transducer_of_the_fixture():
    transducer = Transducer.from_fixture(ROOT / "benches" / "fixture.inc")
    assert (transducer.c0, transducer.rm, transducer.lm, transducer.cm) == pytest.approx((470e-12, 200.0, 127e-6, 49.7e-12))


@pytest.mark.parametrize("text, value", [("470p", 470e-12), ("0.25u", 0.25e-6), ("2Meg", 2e6), ("1e-3", 1e-3),
                                         ("20k", 2e4), ("5", 5.0)])
def test_spice_numbers(text, value):
    assert transient.spice_number(text) == pytest.approx(value)


# missing or garbled inputs

def test_missing_model_file_fails(tmp_path):
    with pytest.raises(ModelError):
        transient.load(tmp_path, tmp_path / "blocks", ROOT)


def test_garbled_model_file_fails(tmp_path):
    (tmp_path / "model.json").write_text((CASES / "garbled_model.json").read_text())
    with pytest.raises(ModelError):
        transient.load(tmp_path, tmp_path / "blocks", ROOT)


def test_missing_or_garbled_block_results_fail(tmp_path):
    with pytest.raises(ModelError):
        transient.pin_load(tmp_path)
    with pytest.raises(ModelError):
        transient.clip_levels(tmp_path, 10.0)
    with pytest.raises(ModelError):
        transient.blank_switch(tmp_path)
    garbled = (CASES / "garbled_raw.txt").read_bytes()
    for name in ("pins", "clip", "blank_low", "blank_high"):
        (tmp_path / f"{name}.raw").write_bytes(garbled)
    for name in ("pins", "clip", "blank"):
        (tmp_path / f"{name}.sp").write_text("* deck\n")
    with pytest.raises(ModelError):
        transient.pin_load(tmp_path)
    with pytest.raises(ModelError):
        transient.clip_levels(tmp_path, 10.0)
    with pytest.raises(ModelError):
        transient.blank_switch(tmp_path)
