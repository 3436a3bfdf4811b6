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
