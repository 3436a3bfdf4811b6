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

The analog blocks exist as first-cut transistor schematics and the loop logic as RTL. The loop closes
and locks at the typical corner with the behavioural TDC of the model, but not yet with the transistor
TDC, whose conversions do not end early enough for the logic to sample them. Every row of the
specification that is not met, and every part not built yet, is listed in `signoff/pending` with its
reason, and `make check` prints that list.

## Results

| Figure | Value | Run | Source |
|---|---|---|---|
| Continuous DCO range at tt | 2.873 to 3.697 GHz | dco_bands bench, tt | schematic |
| Coarse and medium band overlap at tt | 2.82 and 2.14 steps | dco_bands bench, tt | schematic |
| Fine step near 3.2 GHz at tt | 144.7 kHz | dco_bands bench, tt | schematic |
| Divider's highest counting frequency at tt | 6.0 GHz | divider bench, tt | schematic |
| Settling run with the behavioural TDC, lock cycles at the end of 1.3 µs | 83 | settling run of benches/loop.py with its model library, run by hand at tt | model with transistor reference buffer |
| Settling run with the transistor TDC | not met | loop bench | schematic |
| Ten transistor cycles | not met | cycles bench | schematic |

The figures in this table come from the runs named beside them. `signoff run` writes the full table of
rows and corners to `build/signoff/thoroughlock/spec/table.md`.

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

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, one block a file |
| spice/ | SPICE levels above the leaves (dco, tdc, top) and the coil's pi model |
| rtl/ | loop logic, one module a file, and the d_cosim wrapper |
| model/ | Verilog-A DCO, behavioural TDC, gain computation and measurement code |
| benches/ | the command benches that signoff runs |
| tests/ | pytest for the measurement code, the gains and the logic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
