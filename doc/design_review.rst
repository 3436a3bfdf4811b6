Design review
=============

The plan was reviewed before any circuit was designed, by readers who had no part in it and worked
concrete cases through it by arithmetic and small Python models. A second reading of the plan added the
cases S1 to S6. Each finding below was checked against the plan, and the plan was changed where it held.
The last column names the run or test that covers the fix, or the pending row that stands until it
exists. Rows of signoff/pending are written as they appear there.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gains set from the proportional crossover give a sampled loop with one cycle of latency a
       bandwidth of 2.07 to 2.15 MHz, over the 1.875 MHz limit.
     - serious
     - Alpha and rho are computed from the sampled closed loop with its latency (model/gains.py).
     - tests/test_gains.py against an independent sampled-loop evaluation. The model's bandwidth and
       peaking rows are pending (``thoroughlock:spec:bandwidth_low``, ``bandwidth_high``, ``peaking``).
   * - R2
     - A fine-gain calibration of plus or minus 16 codes over 8 cycles reads K 10 % rms off, so the
       bandwidth misses by up to 40 %.
     - serious
     - Plus or minus 24 codes with least-squares drift over 32 cycles a code.
     - Not built yet. The calibration and its logic bench case are pending (``calibrations``,
       ``thoroughlock:spec:logic_cases``).
   * - R3
     - Short trim windows and narrow lap counters cannot read the ring ratio to the 0.05 % that k = 12
       needs.
     - serious
     - 12-bit lap counters that are never reset, trim windows on reference edges read after the rings
       stop, k = 12.
     - The lap counters are in the TDC schematic. The tdc bench trims both rings by a short secant
       search on the transistors, six or seven windows of 2.8 ns. The full trim sequence in the logic
       is pending (``calibrations``).
   * - R4
     - A divider restart lags 0.7 to 1.35 ns, so acquisition starts 40 to 90 steps out and clips the
       fine word.
     - serious
     - The first valid conversion after the restart becomes the phase reference and is walked to the
       target at 0.5 step a cycle. The integral is frozen while the fine word is clipped.
     - The walk is in the logic (rtl/). The model's cold-start and relock rows are pending
       (``thoroughlock:spec:cold_start``, ``relock``).
   * - R5
     - A reset at a random instant cuts a 1.6 GHz output pulse or leaves the output dead.
     - serious
     - rst_n requests the reference through the handshake, and a keep-alive flop holds the DCO and
       post-divider until the output has moved.
     - The keep-alive is in the clkmux schematic. The glitch bench runs one reset during /2 output. Reset
       at 16 phases of a reference period at /2 and /8 is pending (``glitch_events``).
   * - R6
     - A lost reference can leave the logic or the output with no clock.
     - serious
     - The divider runs from DCO start, loss before lock restarts from the trim, standby during a loss
       waits in holdover, and stopped sources have their enables cleared.
     - Not built yet (``loss_of_reference``, ``thoroughlock:spec:logic_cases``).
   * - R7
     - A 300 ps phase step reads the bandwidth of a clipped loop.
     - serious
     - A plus or minus 60 ps square-wave phase modulation averaged over 16 periods, and a run that fails
       when the fine word touches a limit.
     - Not built yet (``model``).
   * - R8
     - A settling run that carries the 3.2 GHz waveform costs 41 to 51 CPU minutes a corner.
     - serious
     - The settling run's behavioural DCO gives the divided clock from its phase, and the run starts
       near lock.
     - The loop bench prints its CPU time (``loop.cpu_s``) when it completes. It stops at its TDC check
       so far (``thoroughlock:spec:lock_typical``). The settling run with the behavioural TDC took about
       4.5 CPU minutes at tt.
   * - R9
     - A medium trial drifts only 2.1 steps over 4 cycles, against 2 steps of shaped error.
     - minor
     - 16-cycle drifts for the medium trials.
     - Not built yet (``band_search``).
   * - R10
     - The jitter total was a sum of squares.
     - minor
     - The budget adds the terms as a root sum of squares, 1,030 fs.
     - Not built yet (``thoroughlock:spec:jitter``).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Locked cold with the fine word high, a wake at 125 °C leaves too few fine units for the drift.
       The word clips, medium moves are barred while clipped, and the loop never relocks.
     - serious
     - Medium moves are allowed while the fine word is clipped. On wake and after holdover the drift
       is measured before the loop closes and the medium code corrected from it.
     - The medium tracking is in the logic. The wake correction and a relock run between the
       temperature extremes are pending (``standby``, ``thoroughlock:spec:relock``).
   * - S2
     - The slow upper stages of a TSPC lap counter hold a level for microseconds, and at fast and hot
       leakage flips a bit between two readings.
     - serious
     - TSPC only in the first stages of each lap counter, static flip-flops above them.
     - The lap_counter schematic. A hold check of the slowest TSPC stage at ff and 125 °C is pending
       (``tdc_counter_hold``).
   * - S3
     - Standby during the start sequence keeps a trial coarse code, and wake can never lock.
     - serious
     - A flag set when calibration and band search complete. Standby before it is set makes wake
       restart the sequence from the TDC trim.
     - Not built yet (``standby``).
   * - S4
     - A reference that resumes as the clear reaches its enable makes a 0.3 ns runt on clk_out.
     - serious
     - A mutual-exclusion element between ref_clk high and the clear, in the output mux and in the
       logic's clock switch.
     - The clkmux schematic. The glitch bench runs a reference that resumes exactly as the clear rises,
       where the pulse passed whole. The sweep of the return time across the clear is pending
       (``glitch_events``), and so is the logic's clock switch (``loss_of_reference``).
   * - S5
     - After wake the walk from 90 steps of restart lag takes 1.64 µs, so relock misses 2 µs, or lock
       is declared against the moving phase reference 750 ppm off.
     - serious
     - One medium step during the walk, and lock counted only against the final target.
     - The lock detector counts against the final target. The medium step during the walk is pending
       (``standby``).
   * - S6
     - The drawn TDC would be signed off on its schematic, where routing cannot unbalance the phases.
     - serious
     - A configuration of kind analog for the rings and comparators, with tdc_step and tdc_dnl taken
       from its extracted netlist.
     - Not built yet (``tdc_layout``).
