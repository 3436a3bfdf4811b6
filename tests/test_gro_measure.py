import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import gro  # noqa: E402

VDD = 1.8
STEP = 0.5e-12


def phase(time, tau, offset, high, edge):
    """A ring phase of period 6 tau, rising at OFFSET, high for HIGH, with linear 0-100 % edges of EDGE."""
    period = 6 * tau
    t = np.mod(time - offset, period)
    wave = np.clip(t / edge, 0, 1) * (t < high) + np.clip(1 - (t - high) / edge, 0, 1) * (t >= high)
    return VDD * wave


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_stage_delay_from_three_phases():
    tau = 90e-12
    time = np.arange(0, 6e-9, STEP)
    phases = [phase(time, tau, 0.1e-9 + 2 * k * tau, 3 * tau, 50e-12) for k in range(3)]
    assert gro.stage_delay(time, phases, 1e-9, 5e-9) == pytest.approx(tau, rel=1e-4)


def test_stage_delay_needs_laps():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(gro.BenchError):
        gro.stage_delay(time, [np.zeros_like(time)] * 3, 0, 1e-9)


def test_edges_and_high_time():
    tau = 82.5e-12
    time = np.arange(0, 4e-9, STEP)
    wave = phase(time, tau, 0.05e-9, 230e-12, 50e-12)
    rise, fall, shortest, longest = gro.transitions(time, wave, 0.5e-9, 3.5e-9)
    assert rise == pytest.approx(40e-12, abs=1e-12)
    assert fall == pytest.approx(40e-12, abs=1e-12)
    assert shortest == pytest.approx(230e-12, abs=1e-12)
    assert longest == pytest.approx(230e-12, abs=1e-12)


def test_stuck_phase_reads_as_infinite_edge():
    time = np.arange(0, 2e-9, STEP)
    rise, fall, shortest, _ = gro.transitions(time, np.full_like(time, VDD), 0, 2e-9)
    assert rise == np.inf and fall == np.inf and shortest == 0


def test_band_choice_prefers_the_middle():
    spans = [(130e-12, 110e-12), (112e-12, 95e-12), (96e-12, 83e-12), (87e-12, 78e-12)]
    search = gro.Search(log=None)
    assert search.choose_band(spans, 82.5e-12) == 3
    assert search.choose_band(spans, 100e-12) == 1
    assert search.choose_band(spans, 70e-12) is None


def test_phase_order():
    tau = 90e-12
    time = np.arange(0, 4e-9, STEP)
    phases = [phase(time, tau, 0.1e-9 + 2 * k * tau, 3 * tau, 50e-12) for k in range(3)]
    gro.check_order(time, phases, 0.5e-9, 3e-9)
    with pytest.raises(gro.BenchError):
        gro.check_order(time, [phases[0], phases[2], phases[1]], 0.5e-9, 3e-9)


def test_sweep_delays_cover_the_lap_in_short_steps():
    laps = {"slow": 540e-12, "fast": 495e-12}
    runs = gro.schedule(laps)
    for ring, lap in laps.items():
        arms = runs[ring]["arms"]
        delays = np.array([delay for _, _, delay in arms])
        assert delays[0] == 0
        assert np.all(np.diff(delays) <= gro.SWEEP_SPACING)
        assert delays[-1] + gro.SWEEP_SPACING >= lap
        assert runs[ring]["sweep_start"] == runs[ring]["windows"][-1][1] + gro.FREEZE
        for (begin, end, delay), (next_begin, _, _) in zip(arms, arms[1:] + [(np.inf, 0, 0)]):
            assert end - begin >= (gro.SWEEP_WAIT + gro.SWEEP_LAPS) * lap + delay + gro.FREEZE
            assert next_begin > end + gro.ARM_EDGE
        assert runs[ring]["stop"] == arms[-1][1]


def sweep_wave(sweep, freezes):
    """An enable high from the sweep's start, low for FREEZE from each of FREEZES."""
    points = [(0, 0), (sweep["sweep_start"], 0), (sweep["sweep_start"] + gro.ENABLE_EDGE, VDD)]
    for start in freezes:
        points += [(start, VDD), (start + gro.ENABLE_EDGE, 0), (start + gro.FREEZE, 0),
                   (start + gro.FREEZE + gro.ENABLE_EDGE, VDD)]
    points.append((sweep["stop"] + 1e-9, VDD))
    times, values = zip(*points)
    time = np.arange(0, sweep["stop"] + 1e-9, 1e-12)
    return {"time": time, "en_slow": np.interp(time, times, values)}


def test_sweep_runs_pair_each_restart_with_the_next_freeze(monkeypatch):
    monkeypatch.setattr(gro.ngspice, "corner", lambda: {"vdd": VDD})
    sweep = gro.schedule({"slow": 540e-12})["slow"]
    freezes = [begin + 0.6e-9 for begin, _, _ in sweep["arms"]]
    found = gro.sweep_runs(sweep_wave(sweep, freezes), "slow", sweep)
    assert len(found) == len(freezes) + 1
    assert found[0][0] == pytest.approx(sweep["sweep_start"] + 0.5 * gro.ENABLE_EDGE, abs=1e-13)
    for (_, freeze), start in zip(found, freezes):
        assert freeze == pytest.approx(start + 0.5 * gro.ENABLE_EDGE, abs=1e-13)
    for (restart, _), start in zip(found[1:], freezes):
        assert restart == pytest.approx(start + gro.FREEZE + 0.5 * gro.ENABLE_EDGE, abs=1e-13)
    assert found[-1][1] == sweep["stop"]


def test_sweep_runs_fail_on_a_point_that_never_froze(monkeypatch):
    monkeypatch.setattr(gro.ngspice, "corner", lambda: {"vdd": VDD})
    sweep = gro.schedule({"slow": 540e-12})["slow"]
    freezes = [begin + 0.6e-9 for begin, _, _ in sweep["arms"]][:-1]
    with pytest.raises(gro.BenchError):
        gro.sweep_runs(sweep_wave(sweep, freezes), "slow", sweep)


def test_run_wave_is_high_over_each_run():
    wave = gro.run_wave([(1e-9, 2e-9), (3e-9, 4e-9)], VDD, False).split()
    points = [(float(t), float(v)) for t, v in zip(wave[::2], wave[1::2])]
    times = [t for t, _ in points]
    assert times == sorted(times)
    high = [v for t, v in points if 1e-9 + gro.ENABLE_EDGE - 1e-15 < t < 2e-9 + 1e-15]
    assert high and all(v == VDD for v in high)
    assert points[-1][1] == 0
    inverted = gro.run_wave([(1e-9, 2e-9)], VDD, True).split()
    assert float(inverted[1]) == VDD
