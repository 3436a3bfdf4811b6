import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model.vernier_code import FIELDS, WINDOW_TABLE, Decoder
from model.vernier_events import FAST_SPACING, Plane
from test_vernier_code import ideal_readings, sweep

ROOT = Path(__file__).resolve().parent.parent
ORDER = ["restart", "enable", "trim_edges", *FIELDS]

BENCH = """`timescale 1ns/1ps
module bench;
  logic clk = 1'b0, rst_n = 1'b0, restart, enable, done, sign;
  logic [11:0] trim_edges;
  logic [8:0] catch;
  logic [2:0] levels_slow, levels_fast;
  logic [11:0] count_slow0, count_fast0;
  logic [4:0] count_slow1, count_slow2, count_fast1, count_fast2;
  logic signed [11:0] e;
  logic valid;
  integer file, status;

  vernier_decode %(parameters)s dut (.*);

  always #5 clk = ~clk;

  initial begin
    file = $fopen("readings.txt", "r");
    #12 rst_n = 1'b1;
    while (!$feof(file)) begin
      status = $fscanf(file, "%%d %%d %%d %%d %%d %%d %%d %%d %%d %%d %%d %%d %%d %%d\\n",
                       restart, enable, trim_edges, done, sign, catch, levels_slow, levels_fast,
                       count_slow0, count_slow1, count_slow2, count_fast0, count_fast1, count_fast2);
      @(posedge clk);
      #1;
      @(negedge clk);
      #1 $display("%%0d %%0d", e, valid);
    end
    $finish;
  end
endmodule
"""


def rtl_parameters(table, base):
    if table is None:
        return ""
    values = {"WINDOW_BASE": -1 if base is None else base, "WINDOW_ENTRIES": len(table)}
    for index, (least, entry) in enumerate(table):
        values[f"WINDOW_BASE{index}"] = entry
        if index:
            values[f"WINDOW_LEAST{index}"] = f"12'd{least}"
    return "#(" + ", ".join(f".{name}({value})" for name, value in values.items()) + ")"


def run_rtl(tmp_path, steps, table=WINDOW_TABLE, base=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is needed to check rtl/vernier_decode.sv")
    lines = [" ".join(str(int(step[name])) for name in ORDER) for step in steps]
    (tmp_path / "readings.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "bench.sv").write_text(BENCH % {"parameters": rtl_parameters(table, base)})
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv", str(ROOT / "rtl" / "vernier_decode.sv")],
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    values = [m.groups() for m in re.finditer(r"^(-?\d+) ([01])$", result.stdout, re.MULTILINE)]
    if len(values) != len(steps):
        pytest.fail(f"bench printed {len(values)} results for {len(steps)} readings:\n{result.stdout[-2000:]}")
    return [(int(e), v == "1") for e, v in values]


def python_twin(steps, table=WINDOW_TABLE, base=None):
    decoder = Decoder(table=table, base=base)
    return [decoder.read({name: step[name] for name in FIELDS}, restart=bool(step["restart"]),
                         enable=bool(step["enable"]), trim_edges=step["trim_edges"]) for step in steps]


def step(reading, restart=0, enable=1, trim_edges=0):
    return dict(reading, restart=restart, enable=enable, trim_edges=trim_edges)


def random_steps(count, seed):
    """Readings near and far from their predecessor, with every kind of catch and level word."""
    rng = random.Random(seed)
    counts = {name: rng.randrange(1 << width) for name, width in FIELDS.items() if name.startswith("count")}
    steps = []
    for _ in range(count):
        for name in counts:
            width = FIELDS[name]
            if rng.random() < 0.03:
                counts[name] = rng.randrange(1 << width)
            else:
                counts[name] = (counts[name] + rng.randrange(18)) % (1 << width)
        # the three counters of a ring mostly move together, as they do
        for ring in ("slow", "fast"):
            if rng.random() < 0.8:
                lead = counts[f"count_{ring}0"]
                for p in (1, 2):
                    counts[f"count_{ring}{p}"] = (lead - rng.randrange(2)) % 32
        catch = 1 << rng.randrange(9) if rng.random() < 0.9 else rng.randrange(512)
        levels = [rng.randrange(1, 7) if rng.random() < 0.95 else rng.choice([0, 7]) for _ in range(2)]
        reading = {"done": int(rng.random() < 0.97), "sign": rng.randrange(2), "catch": catch,
                   "levels_slow": levels[0], "levels_fast": levels[1], **counts}
        steps.append(step(reading, restart=int(rng.random() < 0.02), enable=int(rng.random() < 0.98),
                          trim_edges=rng.choice([0, 69, 70, 84, 85, 4095, rng.randrange(4096)])))
    return steps


def event_steps(seed):
    """Conversions of the event model with wakes, trim windows and disabled cycles between them."""
    rng = random.Random(seed)
    plane = Plane((rng.randrange(3), rng.uniform(0, 179)), (rng.randrange(3), rng.uniform(0, 164)))
    plane.clear()
    steps = [step(plane.reading(), restart=1, enable=0)]
    for n in range(400):
        if n % 97 == 50:
            plane.slow.counts = [rng.randrange(4096) for _ in range(3)]
            plane.free_run(rng.uniform(400.0, 1600.0))
            plane.clear()
            steps.append(step(plane.reading(), restart=1, enable=0))
        interval = rng.uniform(-1200.0, 1200.0)
        trim_edges = rng.choice([10, 75, 90])
        base = [entry for least, entry in WINDOW_TABLE if trim_edges >= least][-1]
        steps.append(step(plane.convert(interval, (base + rng.uniform(0.02, 2.98)) * FAST_SPACING).reading,
                          trim_edges=trim_edges))
    return steps


def test_rtl_matches_python_on_conversions(tmp_path):
    steps = event_steps(1)
    expected = python_twin(steps)
    assert sum(valid for _, valid in expected) > 380
    assert run_rtl(tmp_path, steps) == expected


def test_rtl_matches_python_on_structured_faults(tmp_path):
    intervals = [8.0, 8.4, -3.7, 0.3, -20.5, 40.2, 66.6, -66.6, 7.9, 1.1, -1.1, 12.0] + [70.0] * 150
    intervals += sweep(200)
    steps = [step(reading) for reading in ideal_readings(intervals)]
    steps[20]["catch"] = 0b000000011
    steps[25]["levels_fast"] = 0b111
    steps[30]["done"] = 0
    steps[35]["catch"] = 0
    steps[40]["enable"] = 0
    steps[45]["restart"] = 1
    for name in ("count_slow0", "count_slow1", "count_slow2"):
        steps[50][name] = (steps[49][name] + 16) % (1 << FIELDS[name])
        steps[55][name] ^= 1 << 4
    steps[58]["count_fast0"] ^= 1 << 9
    steps[62]["levels_slow"] = {1: 2, 2: 4, 4: 1, 3: 6, 6: 5, 5: 3}[steps[62]["levels_slow"]]
    expected = python_twin(steps)
    assert sum(valid for _, valid in expected) > 330
    assert run_rtl(tmp_path, steps) == expected


@pytest.mark.parametrize("seed", [3, 4])
def test_rtl_matches_python_on_any_reading(tmp_path, seed):
    steps = random_steps(3000, seed)
    expected = python_twin(steps)
    assert 300 < sum(valid for _, valid in expected) < 2500
    assert max(abs(e) for e, _ in expected) > 300
    assert run_rtl(tmp_path, steps) == expected


@pytest.mark.parametrize("table, base", [
    (((0, 6), (40, 2)), None),
    (WINDOW_TABLE, 5),
    (((0, 0), (1, 12), (2, 7)), None),
])
def test_rtl_follows_its_window_parameters(tmp_path, table, base):
    steps = random_steps(1500, 5)
    for entry in steps:
        entry["trim_edges"] = random.Random(entry["count_slow0"]).choice([0, 1, 2, 39, 40, 41, 4095])
    expected = python_twin(steps, table, base)
    assert sum(valid for _, valid in expected) > 150
    assert run_rtl(tmp_path, steps, table, base) == expected


def test_rtl_defaults_are_the_model_table(tmp_path):
    steps = random_steps(1500, 6)
    assert run_rtl(tmp_path, steps, table=None) == python_twin(steps)


def test_rtl_reads_the_ideal_vernier(tmp_path):
    intervals = sweep(100, seed=6)
    steps = [step(reading) for reading in ideal_readings(intervals, base=5)]
    results = run_rtl(tmp_path, steps, base=5)
    assert all(valid and abs(e - t) <= 1 for t, (e, valid) in zip(intervals[1:], results[1:]))
    assert not results[0][1]


def test_rtl_catches_swapped_sign(tmp_path):
    steps = [step(reading) for reading in ideal_readings([8.0, 25.0, 25.0])]
    rtl = run_rtl(tmp_path, steps)
    assert rtl[2][1] and rtl[2][0] > 20
    steps[2]["sign"] = 0
    assert run_rtl(tmp_path, steps)[2][0] < -20
