import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import glitch  # noqa: E402
from model.measure import MeasureError  # noqa: E402

HALF = 1 / 3.2e9
NOMINAL = glitch.nominal_high(HALF)
DELAY = 0.2e-9


def square(rises, widths, stop, step=2e-12):
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        value[(time >= rise) & (time < rise + width)] = 1.8
    return time, value


def test_pulses_known_widths():
    time, value = square([1e-9, 3e-9], [0.3e-9, 0.7e-9], 5e-9)
    found = glitch.pulses(time, value, 0.9)
    assert len(found) == 2
    assert found[0][1] - found[0][0] == pytest.approx(0.3e-9, abs=4e-12)
    assert found[1][1] - found[1][0] == pytest.approx(0.7e-9, abs=4e-12)


def test_pulse_cut_by_record_end_ignored():
    time, value = square([1e-9, 4.8e-9], [0.3e-9, 1e-9], 5e-9)
    assert len(glitch.pulses(time, value, 0.9)) == 1


def handover_case(short_at=None):
    ref_rises = np.array([2e-9, 12e-9])
    d2_rises = 20e-9 + 2 * HALF * np.arange(6)
    out = [(r + DELAY, r + DELAY + 5e-9) for r in ref_rises]
    out += [(r + DELAY, r + DELAY + HALF) for r in d2_rises]
    if short_at is not None:
        rise, _ = out[short_at]
        out[short_at] = (rise, rise + 0.3 * (out[short_at][1] - rise))
    return out, {"ref": ref_rises, "d2": d2_rises}


DELAYS = {"ref": DELAY, "d2": DELAY}


def test_shares_known_answer():
    out, rises = handover_case()
    shares = glitch.pulse_shares(out, rises, DELAYS, NOMINAL)
    assert [name for name, _ in shares] == ["ref", "ref"] + ["d2"] * 6
    assert np.allclose([share for _, share in shares], 1.0)
    assert glitch.judge(shares, "ref", "d2") == pytest.approx(1.0)


def test_short_pulse_found_in_either_place():
    for index in (1, 4):
        out, rises = handover_case(short_at=index)
        shares = glitch.pulse_shares(out, rises, DELAYS, NOMINAL)
        assert glitch.judge(shares, "ref", "d2") == pytest.approx(0.3)


def test_reference_pulse_cut_to_pll_width_is_caught():
    # a reference pulse cut to 312 ps would pass as a full d2 pulse if judged on the wrong source
    out, rises = handover_case()
    out[1] = (out[1][0], out[1][0] + HALF)
    shares = glitch.pulse_shares(out, rises, DELAYS, NOMINAL)
    assert glitch.judge(shares, "ref", "d2") == pytest.approx(HALF / 5e-9)


def test_unexplained_pulse_held_to_longest_nominal():
    out, rises = handover_case()
    out.insert(2, (16e-9, 16e-9 + HALF))
    shares = glitch.pulse_shares(out, rises, DELAYS, NOMINAL)
    assert shares[2][0] == "unexplained"
    assert shares[2][1] == pytest.approx(HALF / 5e-9)


def test_output_that_never_moved_fails():
    out, rises = handover_case()
    shares = glitch.pulse_shares(out[:2] + out[:1], rises, DELAYS, NOMINAL)
    with pytest.raises(MeasureError):
        glitch.judge(shares, "ref", "d2")
    with pytest.raises(MeasureError):
        glitch.judge(glitch.pulse_shares(out, rises, DELAYS, NOMINAL), "d2", "ref")


def test_missing_output_fails():
    out, rises = handover_case()
    with pytest.raises(MeasureError):
        glitch.pulse_shares([], rises, DELAYS, NOMINAL)
    with pytest.raises(MeasureError):
        glitch.judge(glitch.pulse_shares(out[:2], rises, DELAYS, NOMINAL), "ref", "ref")
    with pytest.raises(MeasureError):
        glitch.pulses(np.array([0.0, 1e-9]), np.array([0.0, np.nan]), 0.9)


def test_path_delays_from_first_and_last_pulse():
    out, rises = handover_case()
    delays = glitch.path_delays(out, rises, "ref", "d2")
    assert delays["ref"] == pytest.approx(DELAY)
    assert delays["d2"] == pytest.approx(DELAY)
    with pytest.raises(MeasureError):
        glitch.path_delays(out, {"ref": rises["ref"] + 1e-6, "d2": rises["d2"]}, "ref", "d2")


def test_edge_of_other_clock_just_before_output_not_taken():
    # d8 rises on a d2 falling edge, 64 ps before the output pulse that d2 caused 400 ps earlier
    d2_rises = 1e-9 + 2 * HALF * np.arange(8)
    d8_rises = d2_rises[1::4] - HALF
    out = [(r + 0.4e-9, r + 0.4e-9 + 0.6 * HALF) for r in d2_rises[:4]]
    out += [(r + 0.4e-9, r + 0.4e-9 + 4 * HALF) for r in d8_rises[1:]]
    rises = {"d2": d2_rises, "d8": d8_rises}
    delays = glitch.path_delays(out, rises, "d2", "d8")
    shares = glitch.pulse_shares(out, rises, delays, NOMINAL)
    assert [name for name, _ in shares][:4] == ["d2"] * 4
    assert glitch.judge(shares, "d2", "d8") == pytest.approx(0.6)


def test_disabled_source_not_taken():
    out, rises = handover_case()
    enabled = {"ref": lambda t: t < 19e-9, "d2": lambda t: t >= 19e-9}
    out.append((rises["ref"][1] + 10e-9 + DELAY, rises["ref"][1] + 10e-9 + DELAY + HALF))
    rises["ref"] = np.append(rises["ref"], rises["ref"][1] + 10e-9)
    rises["d2"] = np.append(rises["d2"], rises["ref"][-1])
    shares = glitch.pulse_shares(out, rises, DELAYS, NOMINAL, enabled)
    assert shares[-1] == ("d2", pytest.approx(1.0))
    shares = glitch.pulse_shares(out, rises, DELAYS, NOMINAL)
    assert shares[-1][0] == "unexplained"


def test_open_start_still_holds_unexplained_pulses_to_reference():
    out, rises = handover_case()
    out[1] = (out[1][0], out[1][0] + 1e-9)
    delays = glitch.path_delays(out, rises, None, "d2")
    assert set(delays) == {"d2"}
    shares = glitch.pulse_shares(out, rises, delays, NOMINAL, sources=("ref", "d2"))
    assert glitch.judge(shares, None, "d2") == pytest.approx(0.2)


def tank(period, stop=40e-9, amplitude=0.83, step=5e-12, start_up=None):
    time = np.arange(0.0, stop, step)
    envelope = amplitude if start_up is None else amplitude * (1 - np.exp(-time / start_up))
    return time, envelope * np.sin(2 * np.pi * time / period + 0.3)


def test_dco_period_known_answer():
    period = 1 / 3.04e9
    assert glitch.dco_period(*tank(period), glitch.START) == pytest.approx(period, rel=1e-3)
    nominal = glitch.nominal_high(period)
    assert nominal["d2"] == pytest.approx(period) and nominal["d8"] == pytest.approx(4 * period)
    assert nominal["ref"] == pytest.approx(5e-9)


def test_dco_period_garbled_or_unsettled_fails():
    time, value = tank(1 / 3.04e9)
    bad = value.copy()
    bad[3000] = np.nan
    with pytest.raises(MeasureError):
        glitch.dco_period(time, bad, glitch.START)
    with pytest.raises(MeasureError):
        glitch.dco_period(time[::-1], value, glitch.START)
    with pytest.raises(MeasureError):
        glitch.dco_period(time, np.full_like(time, 0.5), glitch.START)
    # a tank still growing after the start-up interval
    with pytest.raises(MeasureError):
        glitch.dco_period(*tank(1 / 3.04e9, start_up=8e-9), glitch.START)
    with pytest.raises(MeasureError):
        glitch.nominal_high(0.0)
