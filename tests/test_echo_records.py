import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "tests"))

import echo_records as er  # noqa: E402
from test_transient import make_path  # noqa: E402
from titlna.model.transient import Stimulus  # noqa: E402

F0 = 2e6
RELEASE = 5e-6


def runs(late_gain=1.0, step_at=7e-6, stop=31e-6):
    """A clipped burst, then a 2 mV echo from the release whose gain is 0.1 of nominal until step_at.

    Records are (time, vid, vod) as the record reads them. The step falls on a zero of the
    carrier, so the echo stays continuous.
    """
    t = np.arange(0, stop + 1e-12, 2e-9)
    carrier = np.sin(2 * math.pi * F0 * t)
    ring = np.where(t < RELEASE, 1.0, np.exp(-(t - RELEASE) / 1.27e-6)) * carrier
    vid_burst = ring
    vod_burst = np.clip(10 * ring, -1.0, 1.0)
    echo = np.where(t >= RELEASE, 2e-3, 0.0) * carrier
    gain = np.where(t < step_at, 0.1, late_gain) * 10
    return (t, vid_burst, vod_burst), (t, vid_burst + echo, vod_burst + gain * echo)


# echo alone

def test_track_finds_the_settled_gain_and_the_step():
    # The window ending at 7.5 us holds half the low gain (-5.2 dB); the one ending at 8 us is clean.
    burst, echo = runs()
    track = er.echo_track(burst, echo, RELEASE, F0)
    assert track.settled == pytest.approx(20.0, abs=1e-3)
    assert track.recovery == pytest.approx(2.5e-6, abs=1e-12)
    assert track.delays[0] == pytest.approx(1e-6)
    assert track.gains[0] == pytest.approx(0.0, abs=1e-3)


def test_burst_cancels_in_the_difference():
    burst, echo = runs(step_at=0.0)
    track = er.echo_track(burst, echo, RELEASE, F0)
    assert track.recovery == pytest.approx(1e-6)
    assert np.max(np.abs(track.gains - 20.0)) < 0.02


def test_gain_that_never_settles_has_no_recovery():
    # The gain steps at 29 us, inside the settled window, so the last track window is off its mean.
    burst, echo = runs(step_at=29e-6)
    track = er.echo_track(burst, echo, RELEASE, F0)
    assert track.recovery is None
    figures = er.bench_figures(burst, track, RELEASE)
    assert figures.recovery is None


def test_runs_without_overlap_fail():
    burst, echo = runs()
    late = (echo[0] + 40e-6, echo[1], echo[2])
    with pytest.raises(er.RecordError):
        er.echo_track(burst, late, RELEASE, F0)


def test_ring_down_is_read_on_the_burst_only_run():
    # |vid| = e^(-t/tau) |sin| falls below 2 mV within a period before tau ln(1 / 2 mV)
    burst, echo = runs()
    figures = er.bench_figures(burst, er.echo_track(burst, echo, RELEASE, F0), RELEASE)
    bound = 1.27e-6 * math.log(1 / 2e-3)
    assert bound - 0.5e-6 < figures.ring <= bound
    assert figures.overload is None


# model on the echo bench's stimulus

def test_model_measured_like_the_bench():
    stimulus = Stimulus.from_deck(ROOT / "benches" / "echo.sp")
    quiet = stimulus.without_echo()
    figures = {}
    for name, path in (("linear", make_path(clip=None, rs=5e3)), ("clipped", make_path(rs=5e3))):
        burst = path.simulate(quiet)[:3]
        echo = path.simulate(stimulus)[:3]
        track = er.echo_track(burst, echo, RELEASE, stimulus.carrier)
        linear = dataclasses.replace(path, clip=None).simulate(quiet)[2]
        figures[name] = er.bench_figures(burst, track, RELEASE, linear)
        assert figures[name].gain_db == pytest.approx(float(path.lna.gain_db(2e6)), abs=0.01)

    # blank holds the gates to the outputs until 4.5 us after the release, so with or without the clip
    # the echo gain is back in the first whole window after it, 5 us after the release
    assert figures["linear"].recovery == pytest.approx(5e-6)
    assert figures["clipped"].recovery == pytest.approx(5e-6)
    assert figures["linear"].overload == 0.0
    assert figures["clipped"].ring == pytest.approx(figures["linear"].ring, abs=0.05e-6)


def test_blank_empties_cf_after_the_clip():
    # without blank the charge the clip leaves on Cf decays with Rf Cf; blank empties it, so the
    # clipped output rejoins the unclipped one far sooner
    stimulus = Stimulus.from_deck(ROOT / "benches" / "echo.sp")
    tails = {}
    for name, st in (("blank", stimulus), ("no blank", dataclasses.replace(stimulus, blank=()))):
        path = make_path(rs=5e3)
        quiet = st.without_echo()
        burst = path.simulate(quiet)[:3]
        track = er.echo_track(burst, path.simulate(st)[:3], RELEASE, st.carrier)
        linear = dataclasses.replace(path, clip=None).simulate(quiet)[2]
        tails[name] = er.bench_figures(burst, track, RELEASE, linear).overload
    assert tails["no blank"] > 3 * tails["blank"]


# transistor runs

def bench_folder(sims, corner="tt"):
    folder = sims / "echo" / "spec" / "echo" / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "cells.spice").write_text("* The cells of bench echo\n* core, extracted by Magic\n* bias\n")
    (folder / "run.log").write_text("Note: no compatibility mode selected!\nburst_pin_v = 1.5\n")
    (folder / "post.log").write_text("gain_db = 20.0747\nrecovery_us = 3\nburst_pin_v = 1.03247\n"
                                     "# gate_stress_v is set by xlna.xcore.x70\n")
    for name in ("echo_burst.raw", "echo.raw"):
        (folder / name).write_bytes(b"raw")
    return folder


def test_collect_copies_the_balanced_run(tmp_path):
    sims = tmp_path / "sims"
    bench_folder(sims)
    out = tmp_path / "tt"
    out.mkdir()
    run = er.collect("echo", "tt", out, ("echo_burst.raw", "echo.raw"), ("run.log", "post.log"), sims, 61.0)
    assert set(run.raws) == {"echo_burst.raw", "echo.raw"}
    assert all(path.parent == out and path.is_file() for path in run.raws.values())
    assert run.printed == {"burst_pin_v": 1.03247, "gain_db": 20.0747, "recovery_us": 3.0}
    assert run.tag == "core extracted, rest schematic"
    assert run.seconds == 61.0

    again = er.collect("echo", "tt", out, ("echo_burst.raw", "echo.raw"), ("run.log", "post.log"))
    assert again.seconds == 61.0 and again.printed == run.printed


def test_collect_refuses_a_raw_older_than_its_deck(tmp_path):
    sims = tmp_path / "sims"
    folder = bench_folder(sims)
    deck = (folder / "run.sp").stat().st_mtime
    os.utime(folder / "echo_burst.raw", (deck - 60, deck - 60))
    out = tmp_path / "tt"
    out.mkdir()
    with pytest.raises(er.RecordError, match="older"):
        er.collect("echo", "tt", out, ("echo_burst.raw", "echo.raw"), ("run.log", "post.log"), sims, 1.0)
    os.utime(folder / "echo_burst.raw")
    (folder / "post.log").unlink()
    with pytest.raises(er.RecordError, match="no such file"):
        er.collect("echo", "tt", out, ("echo_burst.raw", "echo.raw"), ("run.log", "post.log"), sims, 1.0)


def test_post_script_figures_must_match_the_record():
    run = er.TransistorRun("echo", "tt", Path("."), {}, {"gain_db": 20.0747, "recovery_us": 3.0}, "schematic",
                           "", None, figures=[er.Figures(gain_db=20.07472, recovery=3e-6, ring=7e-6)])
    er.check_post(run)
    for printed in ({"gain_db": 20.2, "recovery_us": 3.0}, {"gain_db": 20.0747, "recovery_us": 3.5},
                    {"gain_db": 20.0747}):
        with pytest.raises(er.RecordError):
            er.check_post(dataclasses.replace(run, printed=printed))
