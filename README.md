# thoroughlock

thoroughlock is a 3.2 GHz all-digital PLL for SKY130, the clock generator of a system on chip. It takes a
100 MHz reference, divides an LC DCO by 32 in feedback, and feeds the chip's clock tree at 1.6 GHz,
800 MHz or 400 MHz, or with the bypassed reference. It runs from 1.8 V ±5 % over -40 to 125 °C. The phase
detector is a two-dimensional gated-ring-oscillator Vernier TDC, and the loop filter, lock detector and
bank control are synthesisable SystemVerilog clocked at the reference rate.

```
 ref_in ──►[refbuf]──ref_clk──┬────────────────────────────────────────┐
 (50 Ω source)                │                                        ▼
                              ▼                                  ┌───────────┐
                        ┌──────────┐ sign, laps, plane, done     │  postdiv  │ /2 /4 /8
                   ┌───►│   tdc    ├───────────┐                 │  + clock  ├──►[outbuf]──► clk_out
                   │    └──────────┘           ▼                 │    mux    │
                   │      ▲ trim codes    ┌─────────┐            └───────────┘
           fb_clk  │      └───────────────┤  logic  ├──► lock, lor     ▲ select
                   │                      │  (SV)   ├────────────────────┘
             ┌─────┴────┐  coarse, medium,└─────────┘◄── rst_n, standby, register port
             │ divider  │  fine  ▼           ▲
             │ TSPC /32 │   ┌──────────┐     │
             └──────────┘◄──┤   dco    │◄──[bias]
                            └──────────┘
```

## Status

The analog blocks exist as first-cut transistor schematics and the loop logic as RTL. The loop runs on
the first cut's TDC, which latches its first catch by row and column, freezes both rings, and hands the
logic the latched catch, both lap counts and the frozen ring phases. At tt the settling run holds lock
for 48 cycles, and all ten transistor cycles correct in the right sense. The loop locks with the
reference about 21 steps ahead (a target reading of 16 steps), where that TDC converts soonest.

The TDC is rebuilt on regenerative arbiters, trimmed rings with tapered buffers and a read-out with
a counter on every phase (spice/vernier_tdc.sp, model/vernier_code.py, rtl/vernier_decode.sv). The
sign-off's tdc bench runs it at every corner: the trim on a deck of the rings, their buffers and
tdc_control (benches/ring_trim.py), one whole-TDC transient of a check window, a freeze sweep and a
conversion sweep, and the comparators' walks. At tt every conversion of the sweep decodes, for a step of
15.0 ps, and the bench takes about 15 CPU minutes. At ss_hot a catch takes about a row's lap, and
conversions near a threshold or far out with the reference leading end after the logic's sample.
The rings' first laps after a freeze still depend on where they froze, so the readings carry an
unshaped error of a step or more. For that reason the loop does not lock on the rebuilt TDC yet, and it
still runs on the first cut's TDC. A port of the loop and cycles benches to the rebuilt TDC stands in
the history of main, with its runs in doc/design_notes.rst.
The corners, the sequencer and calibrations, the model, the flow and the drawn TDC are not built.
Every row of the specification that is not met, and every part not built, is listed in
`signoff/pending` with its reason, and `make check` prints that list.

## Results

| Figure | Value | Run | Source |
|---|---|---|---|
| Continuous DCO range | 2.873 to 3.697 GHz at tt, 2.699 to 3.550 GHz at ss_hot, 3.025 to 3.818 GHz at ff_cold | dco_bands bench in the first whole sign-off run | schematic |
| Least coarse and medium band overlap | 2.82 and 2.14 steps at tt, 2.96 and 1.49 at ss_hot, 2.69 and 2.83 at ff_cold | as above | schematic |
| Fine step near 3.2 GHz (mean of the 64 equal units) | 144.7 kHz at tt, 142.1 at ss_hot, 139.8 at ff_cold | as above | schematic |
| Divider's highest counting frequency, headroom over the DCO's highest | 5.95 GHz and 61 % at tt with the 20 fF output wire (`signoff sim` of the divider bench); 4.74 GHz and 33.6 % at ss_hot, 7.15 GHz and 87.2 % at ff_cold in the first whole sign-off run, before the wire | divider bench | schematic |
| Divider delay, restart lag and output edge at 3.2 GHz | 655 ps, 1.57 ns and 109 ps (10-90 %) at tt | divider bench, `signoff sim` at tt | schematic |
| Shortest output pulse over five switching events | 86.4 % at tt and 92.1 % at ff_cold in the first whole sign-off run, 100 % at ss_hot in `signoff sim` of the glitch bench | glitch bench | schematic |
| First cut's TDC, trim and conversion sweep at tt | slow code 48, fast code 237, step 15.20 ps, offset -3.4 steps, worst error 3.2 steps, range 0 ns and DNL 3.5 LSB by the bench's tolerance | benches/tdc.py, `signoff sim` at tt, before the tdc bench took the rebuilt TDC | schematic |
| TDC check at 298 ps with fb_clk driven as by the behavioural divider | reads 4.2 steps under the interval | conversion check of the loop bench, `signoff sim` at tt | schematic |
| Loop gains for 1.5 MHz at K = 150 kHz, 15 ps, one cycle of latency | alpha 2.284 units a step, rho 0.0283, 1.00 dB peaking | model/gains.py | model |
| Settling run, lock cycles at the end of 0.9 µs | 48 (32 needed): the TDC read 5.4 steps under the interval in the run and 4.2 in the bench's check; 3 of 89 conversions did not decode; phase 21.2 to 21.8 steps over the lock cycles; 2,451 CPU s | loop bench in the sign-off run of `.ci/run` on a clean clone, tt | schematic TDC and reference buffer, behavioural DCO and divider |
| Ten transistor cycles, right cycles | 10 of 10, each judged against the fine lines' rest level after one warm-up conversion; 2,227 CPU s | cycles bench in the sign-off run of `.ci/run` on a clean clone, tt | schematic |
| Rebuilt TDC trim on the rings' deck | band 1, code 13 and band 2, code 56 at tt (89.85 and 82.37 ps, ratio -0.014 % from 12/11) in 5 windows and 69 CPU s; the whole TDC at those codes agrees within 0.004 % | tdc bench, `signoff sim` at tt, commit 9ffd3f6 | schematic |
| Ring ratio at the trimmed codes, 10 ps step against 1 ps | -0.014 % at tt, -0.019 % at ss_hot, -0.005 % at ff_cold | `make ring-step` at commit 8ca8188 | schematic |
| Rebuilt TDC comparator walk | threshold -0.356 ps for all nine at tt; held output clean 355, 453 and 510 ps at 1, 0.1 and 0.01 ps of margin at tt (550 ps at 0.1 ps at ss_hot); 34 ps a factor e; one slow-falls-first case wrong | tdc bench, `signoff sim` at tt, commit 9ffd3f6 (ss_hot at 483c76e) | schematic |
| Rebuilt TDC plane step and DNL from its nine thresholds | 14.93 ps and 0.128 LSB at tt; in the ten mismatch samples at tt, after each sample's own trim, 0.381 to 1.000 LSB (two of ten within 0.5 LSB), from the rings' uneven phase spacing | tdc bench, `signoff sim` at tt, commit 9ffd3f6 (samples at 1f1af16) | schematic |
| Rebuilt TDC conversions | 15 of 15 decoded at tt: step 15.00 ps, offset -0.97 steps, worst error 3.07 steps, range 0.30 ns, 4 or 5 fast edges from catch to freeze; 9 of 15 at ss_hot (step 15.38 ps) | tdc bench, `signoff sim` at tt, commit 9ffd3f6 (ss_hot at 483c76e) | schematic |
| Rebuilt TDC, 31 conversions of one interval | at 8.37 steps, 30 of 30 valid at tt, readings 6 to 10, running sum of their errors spanning 4.9 steps against 2; 10 of 30 valid at ss_hot | `make tdc-shaping` at commit 8ca8188 | schematic |
| Rebuilt front end, catch latch to frozen rings | 199 ps at ss_hot, 152 ps at tt, 112 ps at ff_cold; caught cleared 136, 116 and 98 ps before the slow ring's release | freeze-path deck of tdc_control and tdc_catch, by hand | schematic |
| Rebuilt rings, trim and restart | fast DAC's mean step 0.040 to 0.048 % of the ratio in every band; laps after an 8 ns freeze within 0.42 % at the trimmed codes at the bench's freeze point, up to 9.66 % at full code | benches/gro.py, `signoff sim` at three corners | schematic |
| Loop and cycles on the rebuilt TDC | cycles 10 of 10 at tt in 1,675 CPU s; settling run 0 lock cycles at tt (readings 1.1 steps rms about the interval), 2,147 CPU s | loop and cycles benches of the reverted port, `signoff sim` at tt, commits 659b6dc and c111850 | schematic TDC, behavioural DCO and divider in the settling run |
The figures in this table come from the runs named beside them. The latest `.ci/run` on a clean clone
(at 0a04129) took 31 minutes on 8 cores and ended SIGNOFF OPEN with 10 of 29 items met, the settling
run (48 lock cycles, 914 CPU s) and the ten transistor cycles (10 of 10, 969 CPU s) on the first cut's
TDC among them. Its tdc bench gave 15.2 ps at tt and took 876 to 918 CPU s a corner and 250 to 521 CPU s
a mismatch sample. `signoff run` writes the full table of rows and corners to
`build/signoff/thoroughlock/spec/table.md`.

## Tools

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, xschem, OpenVAF,
Icarus Verilog, Verilator, GNU make, Python 3 with the packages in `requirements.txt`, and the sky130A
PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off command installed on this machine, which
judges every row of the specification at each corner. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

Set up a fresh machine and run the typical-corner lock, which prints its figures:

```
python3 -m pip install -r requirements.txt && make lock-typical
```

Run the tests and the whole sign-off, as CI does:

```
bash .ci/run
```

`make check` alone runs pytest and then `signoff run signoff/thoroughlock.toml`, and prints
`signoff/pending` whatever the verdict.

`make tdc-blocks TDC_CORNER=ss_hot` runs the rebuilt TDC's block benches (arbiter, plane, rings, front
end) and the whole-TDC bench at one corner through `signoff sim` with benches/vernier.toml.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, one block a file, with a repeated gate as a cell of its own. The drawn TDC core's cells (tdc_arbiter, gro_slow, gro_fast and the cells placed in them) are edited in xschem, and the others are written by the generators in xschem/gen/ (`make schematics`), which are edited in their place |
| spice/ | SPICE levels above the leaves (dco, tdc, top) and the coil's pi model |
| rtl/ | loop logic, one module a file, and the d_cosim wrapper |
| model/ | Verilog-A DCO, behavioural TDC, gain computation and measurement code |
| benches/ | the command benches that signoff runs |
| tests/ | pytest for the measurement code, the gains and the logic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
