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
logic the latched catch, both lap counts and the frozen ring phases. At tt all ten transistor cycles
correct in the right sense, and the settling run holds lock for 55 cycles at the end of 1.2 µs. A
ring node frozen at its phase buffer's threshold no longer leaves a phase between the rails, because
a keeper holds each phase buffer while its ring is frozen, but a late catch still costs a conversion
now and then. The loop locks with the reference about 21 steps ahead (a target reading of 16 steps),
where that TDC converts soonest.

The TDC is rebuilt on regenerative arbiters, trimmed rings with tapered buffers and a read-out with
a counter on every phase (spice/vernier_tdc.sp, model/vernier_code.py, rtl/vernier_decode.sv). The
sign-off's tdc bench runs it at every corner: the trim on a deck of the rings, their buffers and
tdc_control (benches/ring_trim.py), one whole-TDC transient of a check window, a freeze sweep and a
conversion sweep, and the comparators' walks. At tt every conversion of the sweep decodes, for a step of
15.0 ps, and the bench takes about 15 CPU minutes. At ss_hot a catch takes about a row's lap, and
conversions near a threshold or far out with the reference leading end after the logic's sample.
The trim DAC steers each idle leg into a dump diode, so a code change no longer disturbs its diode
node, and every mismatch sample trims inside its CPU line. While a ring is frozen a copy of its three
stages runs on the same starved rail, which keeps the rail within about 5 mV of its running level at
every corner. The rings' first laps after a freeze still depend on where they froze, because a node in
flight moves on during the freeze, so the readings carry an unshaped error of about a step. For that
reason the loop does not lock on the rebuilt TDC yet, and it still runs on the first cut's TDC. Two
ports of the loop and cycles benches to the rebuilt TDC stand in the history of main, with their runs
and a diagnosis of every conversion in doc/design_notes.rst.
The DCO's clock buffers, the post-divider and the output multiplexer give exact divided clocks at
every crossing of process, supply and temperature that the clock_path bench runs. Over its five events
the glitch bench, clocked by the DCO's own buffer, holds the shortest output pulse above 86 % at the
three corners, but a change between /4 and /8 fails at ss_hot, because the multiplexer's two select
flops can take the two select bits on different edges of d8.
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
| Shortest output pulse over five switching events, clocked by the DCO's own ck_post buffer | 88.0 % at tt, 86.9 % at ss_hot, 89.7 % at ff_cold | glitch bench, `signoff sim` at 4305fcd | schematic |
| Divided clocks from the DCO's buffers | every period of fb_clk, d2, d4 and d8 on exactly 32, 2, 4 and 8 DCO cycles at tt, ss_hot and ff_cold, each at 1.71 and 1.89 V and -40, 27 and 125 °C; ck_post 44.9 to 50.4 % high; d2 and d4 fall within 0.071 to 0.118 DCO periods of d8 | `make clock-crossings` at 4305fcd | schematic |
| First cut's TDC, trim and conversion sweep at tt | slow code 48, fast code 237, step 15.20 ps, offset -3.4 steps, worst error 3.2 steps, range 0 ns and DNL 3.5 LSB by the bench's tolerance | benches/tdc.py, `signoff sim` at tt, before the tdc bench took the rebuilt TDC | schematic |
| TDC check at 298 ps with fb_clk driven as by the behavioural divider | reads 4.2 steps under the interval | conversion check of the loop bench, `signoff sim` at tt | schematic |
| Loop gains for 1.5 MHz at K = 150 kHz, 15 ps, one cycle of latency | alpha 2.284 units a step, rho 0.0283, 1.00 dB peaking | model/gains.py | model |
| Settling run, lock cycles at the end of 1.2 µs | 55 (32 needed): the TDC read 4.99 steps under the interval in the run and 4.19 in the bench's check; 8 of 119 conversions did not decode, one of them a late catch at cycle 30 that restarted the lock count; phase 19.74 to 20.60 steps over the lock cycles; 1,795.8 CPU s | loop bench, `signoff sim` at d75effd, tt | schematic TDC and reference buffer, behavioural DCO and divider |
| Ten transistor cycles, right cycles | 10 of 10, each judged against the fine lines' rest level after one warm-up conversion; 1,462.8 CPU s | cycles bench, `signoff sim` at 68f907a, tt | schematic |
| Rebuilt TDC trim on the rings' deck | band 1, code 13 and band 2, code 56 at tt (89.85 and 82.37 ps, ratio -0.014 % from 12/11) in 5 windows and 69 CPU s; the whole TDC at those codes agrees within 0.004 % | tdc bench, `signoff sim` at tt, commit 9ffd3f6 | schematic |
| Ring ratio at the trimmed codes, 10 ps step against 1 ps | -0.014 % at tt, -0.019 % at ss_hot, -0.005 % at ff_cold | `make ring-step` at commit 8ca8188 | schematic |
| Rebuilt TDC comparator walk | threshold -0.356 ps for all nine at tt; held output clean 355, 453 and 510 ps at 1, 0.1 and 0.01 ps of margin at tt (550 ps at 0.1 ps at ss_hot); 34 ps a factor e; one slow-falls-first case wrong | tdc bench, `signoff sim` at tt, commit 9ffd3f6 (ss_hot at 483c76e) | schematic |
| Rebuilt TDC plane DNL from its nine thresholds | 0.021 LSB at tt; in the ten mismatch samples at tt, after each sample's own trim, 0.358 to 0.741 LSB (two of ten within 0.5 LSB), from the rings' uneven phase spacing; 112 to 205 CPU s a sample | tdc bench in the sign-off run of `.ci/run` on a clean clone at 03ade38 | schematic |
| Rebuilt TDC conversions | 15 of 15 decoded at tt: step 14.94 ps, offset 0.53 steps, worst error 2.4 steps, range 1.196 ns; 5 of 15 at ss_hot; 15 of 15 at ff_cold, step 13.3 ps, worst error 37.9 steps; 912 to 990 CPU s a corner | tdc bench in the sign-off run of `.ci/run` on a clean clone at 03ade38 | schematic |
| Rebuilt TDC, 31 conversions of one interval | at 8.37 steps, 30 of 30 valid at tt, readings 6 to 10, running sum of their errors spanning 4.9 steps against 2; 10 of 30 valid at ss_hot | `make tdc-shaping` at commit 8ca8188 | schematic |
| Rebuilt front end, catch latch to frozen rings | 199 ps at ss_hot, 152 ps at tt, 112 ps at ff_cold; caught cleared 136, 116 and 98 ps before the slow ring's release | freeze-path deck of tdc_control and tdc_catch, by hand | schematic |
| Rebuilt rings, trim and restart | fast DAC's mean step 0.045 to 0.049 % of the ratio in every band, bands overlapping by 1.95 to 3.02 %; rails frozen within 5.2 mV of running; first node edges after a freeze up to 2.9 % of a lap from the ring's own time at tt and 3.7 % at ss_hot, freezes at most 19.3 ps apart | benches/gro.py, `signoff sim` at three corners (bands at bb86f7a, restart at tt and ss_hot at c9e1668) | schematic |
| Loop and cycles on the rebuilt TDC | cycles 10 of 10 at tt in 1,309 CPU s; settling run 0 lock cycles at tt, readings 1.33 steps rms about the interval, of which each ring's time lost at its restart leaves 0.43; with the rings' copies 1.17 steps rms, 2,462 CPU s | loop and cycles benches of the reverted ports, `signoff sim` at tt, commits b836920 and 9d1b374, and merge 9a376f7 | schematic TDC, behavioural DCO and divider in the settling run |
The figures in this table come from the runs named beside them. In the sign-off run of `.ci/run` on a
clean clone at 02108e2 the tdc bench took 1,063 to 1,154 CPU s a corner and 108 to 254 CPU s a
mismatch sample, and the glitch bench 581 to 673 CPU s a corner. `signoff run` writes the full table of rows and corners to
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

`make clock-crossings` runs the clock_path bench (the DCO's buffers into the feedback divider and the
post-divider) at tt, ss_hot and ff_cold, each at 1.71 and 1.89 V and at -40, 27 and 125 °C.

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
