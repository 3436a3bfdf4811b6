import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring_trim  # noqa: E402


def charge_limited(ring, setting, floor):
    return 6e-8 / ring_trim.mirror_current(ring, *setting) + floor


def model_window(setting):
    """A window's result for rings whose delay follows their current, tau = a / I + c."""
    return {"slow": charge_limited("slow", setting["slow"], 25e-12),
            "fast": charge_limited("fast", setting["fast"], 40e-12), "setting": setting}


def drive(window):
    """Runs the search against WINDOW, which answers each (setting, tolerance) request."""
    search = ring_trim.search()
    request = next(search)
    asked = [request]
    try:
        while True:
            request = search.send(window(request))
            asked.append(request)
    except StopIteration as stop:
        return stop.value, asked


def run_search(window=model_window):
    return drive(lambda request: window(request[0]))


def test_search_trims_model_rings_and_ends_at_its_codes():
    outcome, asked = run_search()
    best = outcome["best"]
    assert abs(best["slow"] / ring_trim.TAU_SLOW - 1) <= ring_trim.SLOW_TOLERANCE
    assert abs(best["slow"] / best["fast"] / ring_trim.RATIO - 1) <= ring_trim.RATIO_TOLERANCE
    # the full-code window comes first, and the last window runs at the chosen codes
    assert asked[0][0] == ring_trim.FULL
    assert asked[-1][0] == best["setting"]
    assert outcome["floor"]["setting"] == ring_trim.FULL


def on_target(window):
    return (abs(window["slow"] / ring_trim.TAU_SLOW - 1) <= ring_trim.SLOW_TOLERANCE
            and abs(window["slow"] / window["fast"] / ring_trim.RATIO - 1) <= ring_trim.RATIO_TOLERANCE)


def test_search_ends_at_its_first_settled_window_on_target():
    outcome, asked = run_search()
    settled = [model_window(request[0]) for request in asked if request[1] <= ring_trim.FINE]
    assert on_target(settled[-1]) and not any(on_target(window) for window in settled[:-1])


def test_level_ramps_from_where_it_is():
    level = ring_trim.Level(0.0, ramp=100e-12)
    level.set(1e-9, 1.8)
    assert level(0.5e-9) == 0.0
    assert level(1.05e-9) == pytest.approx(0.9)
    assert level(2e-9) == 1.8
    level.set(3e-9, 0.0)
    assert level(3.025e-9) == pytest.approx(1.35)
    assert level.moving(3.05e-9) and not level.moving(2e-9)


NETLIST = """* cells
.subckt tdc_arbiter vdd vss s f clr sf ff
XM1 a s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ mult=1 m=1
XM2 a s a_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 mult=1 m=1
XM3 b f vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
C1 a vss 1f
.ends
"""


def test_load_cells_keep_the_devices_gated_by_the_port_on_their_rails():
    text = ring_trim.port_loads(NETLIST, "tdc_arbiter", "s")
    lines = text.splitlines()
    assert lines[0] == ".subckt ring_load_tdc_arbiter_s vdd vss in"
    assert lines[1].startswith("XM1 vdd in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1")
    assert lines[2].startswith("XM2 vss in vss vss sky130_fd_pr__nfet_01v8_lvt")
    assert len(lines) == 4 and lines[3] == ".ends"


def test_load_cells_refuse_a_port_that_gates_nothing():
    with pytest.raises(ring_trim.BenchError):
        ring_trim.port_loads(NETLIST, "tdc_arbiter", "clr")


NESTED = """* cells
.subckt nand2 a b y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XM2 y a mid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XM3 mid b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
.ends
.subckt tdc_arbiter vdd vss s f clr sf ff
xa s f a vdd vss nand2
XM1 vdd s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.3 nf=1
XM2 sf a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
"""


def test_load_cells_reach_the_gates_inside_instances():
    lines = ring_trim.port_loads(NESTED, "tdc_arbiter", "s").splitlines()
    assert lines[0] == ".subckt ring_load_tdc_arbiter_s vdd vss in"
    assert "ein_b in_b vss vdd in 1" in lines
    devices = {line.split()[0]: line.split()[1:5] for line in lines if line.upper().startswith("X")}
    # the nand's output reaches a gate, so it swings against s; its stack node stays on the rail
    assert devices["xa_XM1"] == ["in_b", "in", "vdd", "vdd"]
    assert devices["xa_XM2"] == ["in_b", "in", "vss", "vss"]
    assert devices["XM1"] == ["vdd", "in", "vdd", "vdd"]
    assert set(devices) == {"xa_XM1", "xa_XM2", "XM1"}


def test_load_cells_refuse_an_instance_with_the_wrong_net_count():
    broken = NESTED.replace("xa s f a vdd vss nand2", "xa s f a vdd nand2")
    with pytest.raises(ring_trim.BenchError):
        ring_trim.port_loads(broken, "tdc_arbiter", "s")


def test_ring_delay_needs_two_laps():
    edges = 1e-9 + 2 * 82.5e-12 * np.arange(12)
    assert ring_trim.ring_delay(edges) == pytest.approx(82.5e-12, rel=1e-9)
    with pytest.raises(ring_trim.BenchError):
        ring_trim.ring_delay(edges[:5])


def test_search_ends_on_settled_windows_when_the_early_ones_read_short():
    # windows that close before the holds settle read both rings 3 % and 2 % short
    def window(request):
        setting, tolerance = request
        found = model_window(setting)
        if tolerance > ring_trim.FINE:
            found["slow"] *= 0.97
            found["fast"] *= 0.98
        return found

    outcome, asked = drive(window)
    best = outcome["best"]
    assert best["tolerance"] == ring_trim.FINE
    assert abs(best["slow"] / ring_trim.TAU_SLOW - 1) <= ring_trim.SLOW_TOLERANCE
    assert abs(best["slow"] / best["fast"] / ring_trim.RATIO - 1) <= ring_trim.RATIO_TOLERANCE
    assert asked[-1] == (best["setting"], ring_trim.FINE)


def test_search_ends_at_a_window_of_its_chosen_slow_code_when_the_slow_ring_drifts():
    # each of the first three settled windows reads the slow ring 0.7 % shorter than the one before, so
    # the slow code moves in every settled round that the search allows it
    fine = [0]

    def window(request):
        setting, tolerance = request
        found = model_window(setting)
        if tolerance <= ring_trim.FINE:
            fine[0] += 1
            found["slow"] *= 1 - 0.007 * min(fine[0], 3)
        return found

    outcome, asked = drive(window)
    best = outcome["best"]
    assert asked[-1] == (best["setting"], ring_trim.FINE)
    bracket = [setting for setting, tolerance in asked if setting["slow"] == best["setting"]["slow"]
               and tolerance == ring_trim.FINE]
    assert len(bracket) >= 2


def test_search_from_the_corner_start_goes_straight_to_settled_windows():
    # rings whose targets lie a code or two from the typical corner's start
    start = ring_trim.CORNER_START["tt"]
    floors = {"slow": 30e-12, "fast": 30e-12}
    targets = {"slow": ring_trim.TAU_SLOW * 1.004, "fast": ring_trim.TAU_SLOW / ring_trim.RATIO * 0.999}
    scale = {ring: (targets[ring] - floors[ring]) * ring_trim.mirror_current(ring, *start[ring]) for ring in start}

    def window(request):
        setting, tolerance = request
        found = {ring: scale[ring] / ring_trim.mirror_current(ring, *setting[ring]) + floors[ring] for ring in start}
        found["setting"] = setting
        return found

    outcome, asked = drive(window)
    best = outcome["best"]
    assert asked[1] == (start, ring_trim.COARSE)
    assert all(tolerance == ring_trim.FINE for _, tolerance in asked[2:])
    assert abs(best["slow"] / ring_trim.TAU_SLOW - 1) <= ring_trim.SLOW_TOLERANCE
    assert abs(best["slow"] / best["fast"] / ring_trim.RATIO - 1) <= ring_trim.RATIO_TOLERANCE
    assert len(asked) <= 8
