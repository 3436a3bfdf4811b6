Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic at the typical corner unless the entry says otherwise.

DCO
---

The core did not oscillate
   With standard-threshold pfet_01v8 devices (a threshold near 1 V at L 0.3 µm in the kit's models) the
   tail was left with 0.09 V across it and the core drew 1 mA with no oscillation. The cross-coupled
   pairs are now nfet_01v8_lvt (W 60 µm) and pfet_01v8_lvt (W 160 µm, L 0.35 µm), and the tail is an
   lvt device of 100 × 5/0.35 mirrored from a three-unit lvt diode.

The tail gave 3.5 mA instead of the mirror's 4.4 mA
   The tail runs at 0.31 V drain to source against 0.65 V in the bias diode, and channel-length
   modulation at L 0.35 µm cuts its current. The bias resistor was lowered from 8 to 6.7 kΩ, which
   gives 4.3 mA while oscillating.

Medium bit 0 was 32 % weak
   Every medium bit had pull-up and pull-down devices of the same size, so the least significant bit
   carried proportionally more off-state capacitance, mostly the gate of its L 4 µm pull-up. Every bit
   is now its weight times a whole unit cell, with an L 2 µm pull-up. Bit 0 now gives 2.03 MHz against
   a mean of 2.06 MHz.

The tank does not start in simulation
   A symmetric tank has no noise in a transient, so it sits at its balanced point. The DCO benches
   inject a short current pulse into the tank nodes, the size of the tank's thermal noise for the
   start-up figure and about 20 mV for frequency runs.

The frequency drifts after start-up
   The frequency rises by about 215 kHz (70 ppm, 1.5 fine units) with an 8 to 10 ns time constant after
   the amplitude has settled. The cause is not found yet. The fit measures after 10 ns, which keeps its
   error under 50 kHz.

TDC
---

The ring at L 0.3 µm was too slow
   Loaded by its phase buffers the ring ran at 100 to 140 ps a stage with no starving. The ring devices
   are at minimum length, behind a two-stage phase buffer, so the flicker rule of twice the minimum
   length is not met yet.

The trim DAC sat in triode
   With vbn at 0.89 V the starved rail must stay above about 0.3 V, and a 60 µA base current pulled it
   to 0.2 V. The base current is now 30 µA.

The rings did not start
   A symmetric three-stage ring sits at its balanced point in a noiseless transient. Every deck that
   runs the rings sets a power-up state with ``.ic``.

The static lap-counter bits were slow
   Weak ratioed keepers lost the fight and long-channel keepers loaded the inverters, giving 0.5 ns a
   bit. The static bits now use clocked transmission-gate feedback, 16 devices a bit, with about 150 ps
   of ripple a bit.

The front end's edge pulse was too short
   A 45 ps pulse did not flip the set latch. The pulse inverters are now long-channel devices.

The phase buffers gave triangular edges
   One inverter could not square the starved ring's slow edges (0.05 to 1.45 V). A second buffer stage
   was added.

Comparator outputs hung at mid-rail
   The TSPC stage has no regeneration, so near-coincident samples stayed at mid-rail for 300 to
   500 ps. An output latch and a keeper on the dynamic node were added. Marginal samples still take
   150 to 300 ps to resolve.

TSPC falling-edge hazard
   With 100 ps clock edges the precharge overlapped the output stack. The second buffer stage was
   made stronger and the precharge is taken from a delayed clock.

Every row read 111
   A falling slow phase was seen about 50 ps late and the duty cycle was near two thirds, so all three
   slow phases read high. A wider input pull-up and a high-threshold first buffer bring the slow
   phases to 40 to 48 % duty.

The trim DAC is not monotonic
   Binary least significant bits made by scaling L (16, 8 and 4 µm) are not binary. Slow code 27 to 28
   moved 1.2 ps while 26 to 27 moved 0.03 ps. The fix is to build the small bits from series unit
   devices.

Conversions end too late
   The catch of two comparator rows in one column lasts only about 250 ps, and late comparators make it
   blink. The latched stop froze the rings 400 to 600 ps after the catch and missed several catches,
   so done rose 3.5 to 6 ns after the reference edge with fb_clk 210 ps late, past the logic's
   sampling point on the reference's falling edge. The loop and cycles benches check the conversion
   time first and stop when it is missed.

Logic
-----

Ports wider than 32 bits are garbled in d_cosim
   Both the Icarus and the Verilator shims mask bits with a 32-bit shift, so bit 32 aliased bit 0 of a
   40-bit port. The d_cosim wrapper has six ports of exactly 32 bits, which also keeps Verilator from
   reordering ports of unequal width.

The one-cycle latency does not close timing
   A quick synthesis and placement of the loop logic on sky130_fd_sc_hd gave a worst setup slack of
   -5.7 ns at tt and -16.5 ns at the slow corner. The TDC decoder alone needs 8.4 ns at tt inside the
   half cycle between the falling edge that samples the TDC and the rising edge that updates the fine
   code. A register after the decoder (parameter PIPELINE, two cycles of latency, gains from the
   sampled loop with that latency) costs the loop almost nothing (1.04 dB of peaking) but still missed
   at the slow corner by 9.2 ns. The latency stays at one cycle until the flow is built.

The filter path was long
   The first filter ran a multiply, two additions, two clamps and the thermometer encoder in series.
   The integral freeze now follows the sign of the error, so the word needs one product, which took
   the pipelined path from 9.6 to 8.0 ns at tt.

The loss-of-reference flag was unknown in reset
   Its asynchronous clear fell at time zero with no event in Icarus. The flag is now gated by the
   synchronised reset.

The TDC started on fb_clk alone after a divider restart
   The divider's first edge comes about 1 ns after release, so a TDC enabled on the release edge saw
   only fb_clk. tdc_en now rises on the reference's falling edge, and the stale sample is skipped.

Loop
----

d_cosim drops input edges on long time steps
   Edges were lost at ngspice's default 600 ps step and none at 100 ps or less. Decks with d_cosim
   hold the maximum step to 20 ps, and to 2 ps where the behavioural TDC reads its edge times.

Two d_cosim simulators cannot share one ngspice process
   Icarus and Verilator instances together crash, and two Icarus instances cannot run in one process.
   The model builds one Verilator library that wraps the logic together with the behavioural TDC.

Verilator gives no reset edge at time zero
   The logic takes its reset values only at the first reference edge. The behavioural DCO holds its
   preset tank until just after that edge, and the cycles bench holds the reference high from time zero.

OpenVAF limits
   OpenVAF ignores ``analysis("static")`` and does not carry the initial condition of ``idt`` into the
   transient, so the DCO model writes its phase as an initial value plus ``idt(x, 0)``.

The whole transistor deck costs more than planned
   A time point of the whole transistor deck took about 120 ms, not the 13 to 20 ms of the plan, so the
   ten-cycle run costs about 47 CPU minutes at tt and a 1.3 µs settling run with the transistor TDC
   about two CPU hours at the present 54 CPU s a conversion.

The divider restart lags more than planned
   The divider bench gives 1.43 to 1.66 ns from the release on a reference edge to the first divided
   edge, above the plan's 0.7 to 1.35 ns. The loop-close walk absorbs it, but the relock budget must
   be recomputed with it.
