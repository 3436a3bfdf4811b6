import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vernier_tdc  # noqa: E402

STEP = 15e-12


def sweep(step=STEP, offset=0.0, flip=None):
    results = []
    for interval in vernier_tdc.sweep_intervals(STEP):
        value = round(interval / step + np.sign(interval) * offset)
        if flip is not None and flip(interval):
            value = -value
        results.append({"interval": interval, "e": int(value), "valid": True})
    return results


def test_transfer_of_an_ideal_tdc():
    found = vernier_tdc.transfer(sweep())
    assert found["step"] == pytest.approx(STEP, rel=0.01)
    assert abs(found["offset"]) < 0.6
    assert found["range"] == pytest.approx(1.2e-9)
    assert found["wrong_sign"] == 0


def test_transfer_catches_a_doubled_step_and_an_offset():
    assert vernier_tdc.transfer(sweep(2 * STEP))["step"] == pytest.approx(2 * STEP, rel=0.01)
    assert vernier_tdc.transfer(sweep(offset=-3))["offset"] == pytest.approx(-3, abs=0.6)


def test_transfer_range_stops_at_a_wrong_sign_on_either_side():
    positive = vernier_tdc.transfer(sweep(flip=lambda t: t > 0.8e-9))
    negative = vernier_tdc.transfer(sweep(flip=lambda t: t < -0.5e-9))
    assert positive["range"] == pytest.approx(0.7e-9)
    assert negative["range"] == pytest.approx(0.35e-9)
    assert positive["wrong_sign"] == 2


def test_transfer_fails_with_too_few_conversions():
    results = sweep()
    for result in results[3:]:
        result["valid"] = False
    with pytest.raises(vernier_tdc.BenchError):
        vernier_tdc.transfer(results)


def test_predict_finds_the_setting_of_a_charge_limited_ring():
    # tau = a / I + c with the ring's own mirror currents
    def tau(setting):
        return 6e-8 / vernier_tdc.mirror_current("slow", *setting) + 25e-12

    tried = [((3, 63), tau((3, 63))), ((1, 32), tau((1, 32)))]
    band, code = vernier_tdc.predict("slow", tried, 90e-12)
    assert tau((band, code)) == pytest.approx(90e-12, rel=0.005)
    tried.reverse()
    assert vernier_tdc.predict("slow", tried, 90e-12) == (band, code)


def test_predict_refuses_an_unreachable_delay():
    def tau(setting):
        return 6e-8 / vernier_tdc.mirror_current("fast", *setting) + 95e-12

    tried = [((3, 255), tau((3, 255))), ((1, 128), tau((1, 128)))]
    with pytest.raises(vernier_tdc.BenchError):
        vernier_tdc.predict("fast", tried, 90e-12)


def test_predict_takes_the_latest_delay_of_a_setting_tried_twice():
    def tau(setting):
        return 6e-8 / vernier_tdc.mirror_current("fast", *setting) + 30e-12

    target = tau((1, 150))
    tried = [((3, 255), tau((3, 255))), ((1, 128), tau((1, 128))),
             ((1, 144), target - 0.02e-12), ((1, 144), tau((1, 144)))]
    band, code = vernier_tdc.predict("fast", tried, target)
    assert band == 1 and abs(code - 150) <= 1


def test_predict_passes_over_a_pair_whose_delay_rises_with_current():
    def tau(setting):
        return 6e-8 / vernier_tdc.mirror_current("fast", *setting) + 30e-12

    target = tau((1, 208))
    # an early window read below the target at a code under it, against two settled windows above it
    tried = [((3, 255), tau((3, 255))), ((1, 195), target - 0.7e-12),
             ((1, 192), tau((1, 192))), ((1, 203), tau((1, 203)))]
    with pytest.raises(vernier_tdc.BenchError):
        vernier_tdc.predict("fast", [tried[1], tried[3]], target)
    band, code = vernier_tdc.predict("fast", tried, target, trusted={(1, 192), (1, 203)})
    assert band == 1 and abs(code - 208) <= 1


def test_ring_delay_from_merged_edges():
    edges = 1e-9 + 2 * 90e-12 * np.arange(30)
    assert vernier_tdc.ring_delay(edges) == pytest.approx(90e-12, rel=1e-9)
    with pytest.raises(vernier_tdc.BenchError):
        vernier_tdc.ring_delay(edges[:4])


def trim_window(setting, slow, fast, tolerance):
    rails = {ring: {"frozen": {"vt": 0.2, "g": 0.9}} for ring in ("slow", "fast")}
    return {"setting": setting, "codes": (*setting["slow"], *setting["fast"]), "slow": slow, "fast": fast,
            "tolerance": tolerance, "rails": rails, "close": 1e-7,
            "slow_edges": 2 * slow * np.arange(60), "fast_edges": 2 * fast * np.arange(60)}


def test_best_window_of_a_stopped_trim_prefers_settled_windows_on_the_slow_target():
    ratio, fine = vernier_tdc.RATIO, vernier_tdc.ring_trim.FINE
    windows = [
        trim_window(vernier_tdc.ring_trim.FULL, 74e-12, 76e-12, vernier_tdc.ring_trim.FLOOR),
        # exact ratio but not settled
        trim_window({"slow": (1, 39), "fast": (3, 176)}, 90e-12, 90e-12 / ratio, vernier_tdc.ring_trim.COARSE),
        # settled, slow ring 3 % off
        trim_window({"slow": (1, 30), "fast": (3, 170)}, 93e-12, 93e-12 / ratio, fine),
        trim_window({"slow": (1, 38), "fast": (3, 177)}, 89.6e-12, 89.6e-12 / ratio / 1.004, fine),
        trim_window({"slow": (1, 38), "fast": (3, 178)}, 89.5e-12, 89.5e-12 / ratio / 1.002, fine),
    ]
    error = vernier_tdc.BenchError("fast ring cannot reach 82.57 ps")
    error.windows = windows
    found = vernier_tdc.best_window(error)
    assert found["best_window"] == 4
    assert found["codes"] == (1, 38, 3, 178)
    assert found["ratio_error"] == pytest.approx(0.002, rel=1e-6)
    assert found["full_code_edges"] == int(10e-9 // (2 * 74e-12))
    assert found["rails"]["fast"]["g"] == 0.9
    assert "fast_dac_step_pct" not in vernier_tdc.trim_figures({**found, "window": {
        **found["window"], "slow_edge_time": 1e-11, "fast_edge_time": 1e-11, "slow_high": (1e-10, 1e-10),
        "fast_high": (1e-10, 1e-10), "moved": {"slow": 0.0, "fast": 0.0}}})


def test_best_window_needs_the_full_code_window():
    error = vernier_tdc.BenchError("simulation stopped")
    assert vernier_tdc.best_window(error) is None
    error.windows = [trim_window({"slow": (1, 32), "fast": (1, 128)}, 95e-12, 99e-12, vernier_tdc.ring_trim.COARSE)]
    assert vernier_tdc.best_window(error) is None


def pwl_points(text, source):
    line = next(line for line in text.splitlines() if line.startswith(f"{source} "))
    values = np.array(line[line.index("pwl(") + 4:line.rindex(")")].split(), dtype=float)
    return values.reshape(-1, 2)


def test_one_run_holds_the_window_the_freezes_and_the_conversions(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    taken = {}

    def simulate(deck, name, directory=None):
        taken.update(deck)
        raise vernier_tdc.BenchError("not simulated here")

    monkeypatch.setattr(vernier_tdc, "simulate", simulate)
    intervals = vernier_tdc.sweep_intervals(STEP)
    with pytest.raises(vernier_tdc.BenchError):
        vernier_tdc.corner_run((1, 13, 2, 57), intervals)
    text, (window_end, switch) = taken["text"], taken["marks"]
    sources = {name: pwl_points(text, name) for name in ("vref", "vtrim", "vtdc_en", "vcnt_clr")}
    for points in sources.values():
        assert np.all(np.diff(points[:, 0]) >= 0)

    # every trim-mode window opens with trim high and closes with it low, all before conversion mode
    reference, trim = sources["vref"], sources["vtrim"]
    rises = [reference[k, 0] for k in range(len(reference) - 1) if reference[k, 1] == 0 < reference[k + 1, 1]]
    windows = [t for t in rises if t < switch]
    assert len(windows) == 2 + 2 * vernier_tdc.FREEZE_COUNT
    trim_at = lambda t: np.interp(t, trim[:, 0], trim[:, 1])  # noqa: E731
    # ref_clk follows its source by 170 to 237 ps across the corners
    for delay in (0.17e-9, 0.237e-9):
        assert [trim_at(t + delay) > 0 for t in windows] == [True, False] * (1 + vernier_tdc.FREEZE_COUNT)
        assert [trim_at(t + delay) < 1.8 for t in windows] == [False, True] * (1 + vernier_tdc.FREEZE_COUNT)
    assert windows[1] < window_end <= windows[2]
    assert len(rises) - len(windows) == len(intervals)

    # conversion mode and the counter clear come while the rings are frozen, 1 ns before the first conversion
    enable, clear = sources["vtdc_en"], sources["vcnt_clr"]
    assert np.interp(windows[-1] + 1e-9, enable[:, 0], enable[:, 1]) == 0
    assert np.interp(switch + 0.1e-9, clear[:, 0], clear[:, 1]) > 0
    assert rises[len(windows)] == pytest.approx(switch + 1e-9 + max(0.0, -intervals[0]))
    assert trim_at(rises[len(windows)]) == 0


def test_gap_spread_of_evenly_and_unevenly_spaced_phases():
    even = 180e-12 * np.arange(40)
    assert vernier_tdc.gap_spread(even) == pytest.approx(0.0, abs=1e-18)
    uneven = np.concatenate([[0.0], np.cumsum(np.tile([187e-12, 177e-12, 179e-12], 13))])
    assert vernier_tdc.gap_spread(uneven) == pytest.approx(10e-12, rel=1e-6)


def plane_window(slow_gaps, fast_gaps, drift=0.0, count=120):
    """A trim window's edge lists at the exact ratio, each ring's gaps repeating by phase, with the first
    30 fast gaps DRIFT longer."""
    tau_slow = 90e-12
    tau_fast = tau_slow / vernier_tdc.RATIO

    def edges(tau, gaps, stretch):
        pattern = np.asarray(gaps, dtype=float)
        spacing = np.tile(pattern / pattern.mean() * 2 * tau, count // 3)
        spacing[:30] *= 1 + stretch
        return np.concatenate([[0.0], np.cumsum(spacing)])

    return {"slow": tau_slow, "fast": tau_fast, "slow_edges": edges(tau_slow, slow_gaps, 0.0),
            "fast_edges": edges(tau_fast, fast_gaps, drift), "first_phases": {"slow": 1, "fast": 1}}


def test_plane_dnl_takes_the_settled_end_of_the_window():
    even = np.full((3, 3), -0.36e-12)
    assert vernier_tdc.plane_dnl(plane_window([1, 1, 1], [1, 1, 1]), even)["dnl"] < 0.02
    assert vernier_tdc.plane_dnl(plane_window([1, 1, 1], [1, 1, 1], drift=0.006), even)["dnl"] < 0.02
    # the whole window, drifting start included, reads the drift as a ratio error
    whole = vernier_tdc.plane_dnl(plane_window([1, 1, 1], [1, 1, 1], drift=0.006), even, edges=200)
    assert whole["dnl"] > 0.3


def test_plane_dnl_reads_uneven_phase_spacing():
    even = np.full((3, 3), -0.36e-12)
    found = vernier_tdc.plane_dnl(plane_window([187.3, 177.3, 179.0], [170.8, 161.7, 163.4]), even)
    assert 0.6 < found["dnl"] < 0.8
