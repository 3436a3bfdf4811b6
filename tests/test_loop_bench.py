import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cycles  # noqa: E402
import loop  # noqa: E402
import vernier_tdc  # noqa: E402
from model.vernier_code import Decoder  # noqa: E402
from test_vernier_code import ideal_readings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
PERIOD = 10e-9
START = 2e-9
# the logic's clear covers two falling edges and its enable rises at the third
CLEARED = 2
ENABLED = 3
LOGIC_DELAY = 0.4e-9


def subckt_pins(text, name):
    match = re.search(rf"^\.subckt {name} (.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL)
    return match[1].replace("\n+", " ").split()


def test_cosim_buses_carry_the_rebuilt_tdc():
    nodes = loop.cosim_nodes()
    assert all(len(table) == 32 for table in nodes.values())
    inputs = {name for bus in loop.INPUT_BUSES for name in nodes[bus]}
    assert set(vernier_tdc.OUTPUTS) <= inputs
    driven = set(loop.driven_outputs())
    tdc_inputs = vernier_tdc.ports().split()[3:8] + [pin for pin in vernier_tdc.ports().split()
                                                     if re.fullmatch(r"[bt][sf]\d", pin)]
    assert {"tdc_en", "trim", "cnt_clr", "bs0", "bs1", "bf0", "bf1", "ts5", "tf7"} <= set(tdc_inputs)
    assert set(tdc_inputs) - {"ref_clk", "fb_clk"} <= driven
    assert not any(name.startswith(loop.SPARE) for name in driven)


def test_top_pins_follow_the_top_and_the_tdc():
    text = (ROOT / "spice" / "top.sp").read_text()
    assert cycles.top_pins().split() == subckt_pins(text, "top")
    instance = re.search(r"^xtdc (.*?) vernier_tdc$", text, re.MULTILINE | re.DOTALL)[1].replace("\n+", " ")
    assert instance.split() == vernier_tdc.ports().split()
    assert vernier_tdc.ports().split() == subckt_pins((ROOT / "spice" / "vernier_tdc.sp").read_text(), "vernier_tdc")


def waves(cleared, readings):
    """Held TDC outputs, ref_clk, and the logic's clear and enable, one reading a reference period."""
    count = len(readings) + CLEARED
    time = np.arange(0, START + (count + 1) * PERIOD, 50e-12)
    phase = (time - START) % PERIOD
    data = {"time": time, "ref_clk": np.where((time >= START) & (phase < PERIOD / 2), VDD, 0.0)}
    index = np.clip(np.floor((time - START - 3e-9) / PERIOD).astype(int), 0, count - 1)
    sequence = [cleared] * CLEARED + readings
    widths = vernier_code_widths()
    for name in vernier_tdc.OUTPUTS:
        field, bit = widths[name]
        data[name] = np.array([VDD * (sequence[n][field] >> bit & 1) for n in index])
    # the clear falls after a rising edge and the enable rises after a falling one, each late by the
    # logic's delay
    data["cnt_clr"] = np.where(time < START + CLEARED * PERIOD + LOGIC_DELAY, VDD, 0.0)
    data["tdc_en"] = np.where(time >= START + (ENABLED - 0.5) * PERIOD + LOGIC_DELAY, VDD, 0.0)
    reference = START + PERIOD * np.arange(count)
    return data, reference


def vernier_code_widths():
    fields = {"done": ("done", 0), "sign": ("sign", 0)}
    fields.update({f"h{k}": ("catch", k) for k in range(9)})
    for ring, name in (("s", "slow"), ("f", "fast")):
        fields.update({f"p{ring}{k}": (f"levels_{name}", k) for k in range(3)})
        for group, counter in zip(vernier_tdc.COUNTERS[ring], range(3)):
            fields.update({net: (f"count_{name}{counter}", k) for k, net in enumerate(group)})
    return fields


def test_settling_run_is_decoded_as_the_logic_decodes():
    intervals = [9.0, 8.4, 7.7, 8.2, 9.5, 6.8]
    readings = ideal_readings(intervals)
    cleared = dict(readings[0], levels_slow=0b110, levels_fast=0b110, catch=0, done=0)
    data, reference = waves(cleared, readings)
    found = loop.tdc_readings(data, reference, base=None)

    decoder = Decoder()
    expected = [np.nan] * CLEARED
    for n, reading in enumerate(readings):
        if n == 0:
            decoder.read(cleared, restart=True)
        value, valid = decoder.read(reading, enable=n + CLEARED >= ENABLED)
        expected.append(value if valid else np.nan)
    assert np.array_equal(np.isnan(found), np.isnan(expected))
    assert np.allclose(found[~np.isnan(found)], np.array(expected)[~np.isnan(expected)])
    # restart and disabled conversions give nothing, and every later one decodes
    assert np.isnan(found[:ENABLED + 1]).all()
    decoded = found[ENABLED + 1:]
    assert np.all(np.isfinite(decoded))
    assert np.abs(decoded - np.array(intervals[ENABLED + 1 - CLEARED:])).max() <= 1


def test_a_bit_between_the_rails_drops_two_readings():
    readings = ideal_readings([9.0, 8.4, 7.7, 8.2, 9.5, 6.8])
    cleared = dict(readings[0], levels_slow=0b110, levels_fast=0b110, catch=0, done=0)
    data, reference = waves(cleared, readings)
    at = reference[5] + PERIOD / 2
    data["sign"] = np.where(np.abs(data["time"] - at) < 1e-9, VDD / 2, data["sign"])
    found = loop.tdc_readings(data, reference, base=None)
    assert np.isnan(found[5]) and np.isnan(found[6])
    assert np.isfinite(found[4]) and np.isfinite(found[7])


def test_logic_parameters_carry_the_bands_and_window():
    fit = type("Fit", (), {"fine": 32, "f_preset": 3.2e9, "fine_gain": 150e3, "medium_step": 2.5e6,
                           "coarse": 16, "medium": 16})()
    parameters = loop.logic_parameters(fit, 15e-12, (2, 40, 1, 131), 3)
    assert {key: parameters[key] for key in ("TRIM_SLOW_BAND", "TRIM_SLOW", "TRIM_FAST_BAND", "TRIM_FAST",
                                             "WINDOW_BASE")} == {"TRIM_SLOW_BAND": 2, "TRIM_SLOW": 40,
                                                                 "TRIM_FAST_BAND": 1, "TRIM_FAST": 131,
                                                                 "WINDOW_BASE": 3}
    rtl = (ROOT / "rtl" / "pll_cosim.sv").read_text()
    for key in parameters:
        assert re.search(rf"parameter\s+[\w\s\[\]:]*\b{key}\b", rtl), key


def test_target_matches_the_logic():
    rtl = (ROOT / "rtl" / "phase_align.sv").read_text()
    half_steps = int(re.search(r"TARGET = 13'sd(\d+)", rtl)[1])
    assert half_steps == 2 * loop.TARGET_STEPS
    assert vernier_tdc.LOCK_STEPS == loop.TARGET_STEPS


@pytest.mark.parametrize("text", ["27'h0", "3'b000"])
def test_constant_output_nodes_are_spare(text, tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    source = (ROOT / "rtl" / "pll_cosim.sv").read_text()
    width = int(text.split("'")[0])
    replaced = source.replace("{27'd0, trim_fast_band, trim_slow_band, tdc_clear}",
                              f"{{{text}, {'tdc_trim, ' * (27 - width)}trim_fast_band, trim_slow_band, tdc_clear}}")
    assert replaced != source
    (rtl / "pll_cosim.sv").write_text(replaced)
    (rtl / "pll_logic.sv").write_text((ROOT / "rtl" / "pll_logic.sv").read_text())
    nodes = loop.cosim_nodes(rtl)
    assert nodes["tdc_control"][:5] == ["cnt_clr", "bs0", "bs1", "bf0", "bf1"]
    assert all(name.startswith(loop.SPARE) for name in nodes["tdc_control"][32 - width:])


def test_fitting_base_holds_every_count():
    assert loop.fitting_base([6, 6, 7], 3) == 5
    assert loop.fitting_base([4, 5], 4) == 4
    assert loop.fitting_base([3, 7], 3) is None


def fake_check(counts_by_base, calls):
    def check_conversions(interval, codes, step=None, divider=None, base=None):
        calls.append(base)
        results = [{"counts": None}] + [{"counts": (count + 1, count, 2e-10)} for count in counts_by_base[base]]
        return results, -1.5
    return check_conversions


def test_check_moves_the_window_to_the_measured_counts(monkeypatch):
    calls = []
    monkeypatch.setattr(vernier_tdc, "check_conversions", fake_check({3: [6, 6, 7], 5: [6, 7, 6]}, calls))
    assert loop.check_tdc(15e-12, (0, 27, 2, 40), 3) == (-1.5, 5)
    assert calls == [3, 5]


def test_check_keeps_a_window_that_holds_the_counts(monkeypatch):
    calls = []
    monkeypatch.setattr(vernier_tdc, "check_conversions", fake_check({4: [4, 6, 5]}, calls))
    assert loop.check_tdc(15e-12, (0, 27, 2, 40), 4) == (-1.5, 4)
    assert calls == [4]


@pytest.mark.parametrize("counts", [{3: [2, 6]}, {3: [6, 6], 4: [3, 3]}])
def test_check_stops_on_counts_outside_every_window(counts, monkeypatch):
    calls = []
    monkeypatch.setattr(vernier_tdc, "check_conversions", fake_check(counts, calls))
    with pytest.raises(loop.measure.MeasureError):
        loop.check_tdc(15e-12, (0, 27, 2, 40), 3)
    assert len(calls) == len(counts)


def test_run_statistics_reads_rusage():
    log = "\n".join(["Total iterations = 10131", "Transient iterations = 10128", "Transient timepoints = 5065",
                     "Accepted timepoints = 5060", "Rejected timepoints = 5", "Transient analysis time = 25.5"])
    found = loop.run_statistics(log)
    assert found == {"points": 5060, "iterations": 10128, "seconds": 25.5}


def test_run_statistics_without_rusage_is_nan():
    assert all(np.isnan(value) for value in loop.run_statistics("no statistics here").values())


def test_missed_trim_stops_after_the_check():
    loop.trim_stop(None)
    with pytest.raises(loop.measure.MeasureError, match="missed its targets"):
        loop.trim_stop("slow ring trims only to 95.00 ps")


def test_missed_trim_keeps_its_codes_for_the_check(monkeypatch):
    result = {"rails": {"slow": {"h": 1.1}, "fast": {"h": 1.2}}, "codes": (3, 63, 3, 255), "step": 16e-12,
              "full_code_edges": 80, "windows": 12, "cpu_s": 900.0}
    error = loop.ring_trim.BenchError("slow ring trims only to 95.00 ps")
    error.result = result

    def trim(log=None):
        raise error
    monkeypatch.setattr(loop.ring_trim, "trim", trim)
    monkeypatch.setattr(vernier_tdc, "RAILS", {})
    cpu = {}
    step, codes, _, missed = loop.tdc_fit(cpu, log=open("/dev/null", "w"))
    assert (step, codes, cpu["trim_cpu_s"]) == (16e-12, (3, 63, 3, 255), 900.0)
    assert "95.00 ps" in missed
    assert vernier_tdc.rails()[("fast", "h")] == 1.2


def test_trim_without_a_result_stops_the_bench(monkeypatch):
    def trim(log=None):
        raise loop.ring_trim.BenchError("no window closed")
    monkeypatch.setattr(loop.ring_trim, "trim", trim)
    cpu = {}
    with pytest.raises(loop.ring_trim.BenchError, match="no window closed"):
        loop.tdc_fit(cpu, log=open("/dev/null", "w"))
    assert cpu["trim_cpu_s"] >= 0


def test_a_trim_that_crashes_stops_the_bench_with_its_name(monkeypatch):
    def trim(log=None):
        raise KeyError((1, 37, 3, 173))
    monkeypatch.setattr(loop.ring_trim, "trim", trim)
    cpu = {}
    with pytest.raises(loop.ring_trim.BenchError, match=r"KeyError \(1, 37, 3, 173\)"):
        loop.tdc_fit(cpu, log=open("/dev/null", "w"))
    assert "trim_cpu_s" in cpu


def test_clock_moves_follow_the_buffered_reference():
    fits = loop.Fits(None, 0.0, 0.0, 0.0, 150e-12, 15e-12, (1, 13, 2, 57), 3)
    rises, falls = loop.clock_moves(fits, 100e-9)
    first = loop.REFERENCE_START + loop.REFERENCE_EDGE / 2 + 150e-12
    assert rises[0] == pytest.approx(first)
    assert np.allclose(np.diff(rises), 1 / loop.REFERENCE_HZ)
    assert np.allclose(falls - rises, 0.5 / loop.REFERENCE_HZ)
    assert rises[-1] <= 100e-9 < rises[-1] + 1 / loop.REFERENCE_HZ


def test_shared_deck_has_no_run_of_its_own(monkeypatch):
    monkeypatch.setattr(loop, "settling_deck", lambda *args: "* run\nxa a b c\n.tran 1p 1u 0 50p\n.control\nrun\n.endc\n.end\n")
    text = loop.shared_settling_deck(None, None)
    assert ".tran" not in text and "\nrun\n" not in text
    assert "vfinish finish 0 dc 0 external" in text and "pre_osdi" in text


def test_trim_levels_follow_the_codes():
    levels = loop.trim_levels((1, 13, 2, 57))
    vdd = loop.ngspice.corner()["vdd"]
    assert len(levels) == 18
    assert [levels[f"bs{i}"] for i in range(2)] == [vdd, 0]
    assert [levels[f"ts{i}"] for i in range(6)] == [vdd, 0, vdd, vdd, 0, 0]
    assert [levels[f"bf{i}"] for i in range(2)] == [0, vdd]
    assert sum(levels[f"tf{i}"] / vdd * 2 ** i for i in range(8)) == 57


def test_transistor_deck_holds_the_trim_pins_instead_of_the_logic():
    pins = set(loop.trim_levels((0, 0, 0, 0)))
    assert pins <= set(loop.settling_drives().values())
    assert not pins & set(loop.settling_drives(transistor_tdc=True).values())
    held = loop.held_trim((1, 13, 2, 57))
    assert {line.split()[1] for line in held} == pins


def running_ring(time, windows, stage, first=0):
    """Nodes of a 3-stage ring in firing order that runs in WINDOWS and holds in between, with its
    transitions counted from FIRST."""
    levels = ((1, 1, 0), (1, 0, 0), (1, 0, 1), (0, 0, 1), (0, 1, 1), (0, 1, 0))
    running = np.zeros(time.size)
    for start, stop in windows:
        running[(time >= start) & (time < stop)] = 1.0
    count = np.floor(np.cumsum(running) * (time[1] - time[0]) / stage + 1e-9).astype(int) + first
    width = 4
    kernel = np.ones(width) / width
    nodes = []
    for node in range(3):
        wave = VDD * np.array([levels[(c - 1) % 6][node] for c in count], dtype=float)
        nodes.append(np.convolve(np.pad(wave, width, mode="edge"), kernel, mode="same")[width:-width])
    return nodes


def test_diagnosis_prints_every_conversion_and_the_error_parts(tmp_path, monkeypatch, capsys):
    rng = np.random.default_rng(7)
    intervals = list(8.0 + rng.uniform(-1.5, 1.5, 30))
    readings = ideal_readings(intervals)
    cleared = dict(readings[0], levels_slow=0b110, levels_fast=0b110, catch=0, done=0)
    held, reference = waves(cleared, readings)
    # the rings and fb_clk need a finer grid than the held outputs, which end after the last sample
    time = np.arange(held["time"][0], reference[-1] + 0.7 * PERIOD, 10e-12)
    data = {"time": time}
    for name, wave in held.items():
        if name != "time":
            data[name] = wave[np.searchsorted(held["time"], time, side="right") - 1]
    rises = loop.measure.edges(time, data["ref_clk"], VDD / 2)
    step = 15e-12
    lead = np.array([8.0] * CLEARED + intervals)
    data["fb_clk"] = np.zeros(time.size)
    for edge in rises + lead * step:
        data["fb_clk"] += VDD * np.clip(0.5 + (time - edge) / 20e-12, 0, 1) * (time < edge + PERIOD / 2)
    data["lock"] = np.zeros(time.size)
    # each ring runs 1.2 to 1.6 ns from its reference edge, so it freezes all round its lap
    for ring, stage in (("slow", 90e-12), ("fast", 82.5e-12)):
        windows = [(edge, edge + 1.2e-9 + 0.4e-9 * rng.uniform()) for edge in rises]
        for name, wave in zip(loop.RING_NODES[ring], running_ring(time, windows, stage)):
            data[name] = wave
        enable = np.zeros(time.size)
        for start, stop in windows:
            enable[(time >= start) & (time < stop)] = VDD
        data[loop.RING_ENABLES[ring]] = enable
        data[loop.RING_RAILS[ring]] = np.full(time.size, 0.35)
    vectors = ["ref_clk", "fb_clk", "lock", *loop.transistor_vectors()]
    np.savetxt(tmp_path / "settling.txt", np.column_stack([time] + [data[name] for name in vectors]), fmt="%.6g")
    monkeypatch.setattr(loop, "DIAGNOSIS_FROM", 5)

    figures = loop.diagnose(tmp_path, step, base=None, log=sys.stdout)
    lines = [line.split() for line in capsys.readouterr().out.splitlines() if re.match(r"# +\d+ ", line)]
    assert len(lines) == rises.size == reference.size
    assert np.allclose([float(line[2]) for line in lines], lead, atol=0.05)
    # the ideal readings carry only their quantisation, first-order shaped
    assert figures["reading_error_rms"] < 0.8
    assert figures["reading_error_running_sum_span"] <= 2
    assert figures["reading_error_unshaped_rms"] < 0.3
    positions = [float(line[9]) for line in lines]
    assert all(0 <= p < 6 for p in positions)
    assert np.ptp(positions) > 4
