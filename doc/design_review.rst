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
     - The loop bench prints its CPU time (``loop.cpu_s``), 1,795.8 CPU s at tt for the 1.2 µs run on
       the first cut's TDC (``signoff sim`` at d75effd). The settling run with the behavioural TDC took
       about 4.5 CPU minutes at tt.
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

Review of the first loop
------------------------

The first landing was read again, with its netlists, benches, logic and the first whole sign-off run,
and the revised plan was given to a second reader. The TDC findings below are the ones the first
closed loop needs, and they are mended first.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The comparators resolve 230 to 310 ps after their clock, later than the stop window the decoder
       assumed, so conversions ended 3.3 to 8 ns after the earlier edge.
     - serious
     - A catch latch for each row and column, the first one freezes both rings, and the decoder works
       from the latched catch and the frozen state.
     - tests/test_tdc_code.py and tests/test_tdc_rtl.py (every catch position, every catch-to-freeze
       delay of the window, twin and RTL bit for bit). The conversion check of the loop and cycles
       benches at tt, where conversions at the lock point end 2.73 to 3.20 ns after the earlier edge.
   * - R12
     - The starved rail falls to a few mV while a ring is frozen, and the first laps after a restart
       run 16 % and 11 % short.
     - serious
     - A follower from vdd gated by en_b carries the mirror current while the ring is frozen. en and en_b
       now switch together, so a frozen ring keeps its state.
     - A hand run at tt, first five laps within 0.43 % after an 8 ns freeze (design notes). The
       restart bench and the corners are pending (``gro_restart``, ``thoroughlock:spec:tdc_step``).
   * - R13
     - The slow ring reaches only 103 ps a stage at ss_hot at full code.
     - serious
     - Ring sized for 80 ps a stage at ss_hot, then trimmed down.
     - Not done yet (``thoroughlock:spec:tdc_step``, ``tdc_range``).
   * - R14
     - The trim DAC's low bits are not binary, and the fast code moves the slow ring through vbn.
     - serious
     - Unit-device bits, a mirror leg for each ring, a 2-bit range band.
     - Not done yet (``trim_dac``). The bench's trim searches both codes together meanwhile.
   * - R15
     - The ÷8 Johnson ring has a second cycle with 25 % pulses.
     - serious
     - A correction gate and a test that enumerates all 16 states.
     - Not done yet (``postdiv_johnson``).
   * - R16
     - The comparator takes rising and falling data at moments 120 ps apart.
     - serious
     - A static master-slave comparator. With a 50 ps data edge it takes rising data up to 37 ps and
       falling data up to 7 ps before the clock at tt.
     - A walking-edge run at tt (design notes). The runs at three corners are pending
       (``tspc_comparator``).
   * - R17
     - DNL by code density would cost about nine CPU hours a mismatch sample.
     - serious
     - DNL from the plane's thresholds and a coarse conversion sweep.
     - Not built yet (``thoroughlock:spec:tdc_dnl``).
   * - R18
     - The logic misses its clock at the slow corner by up to 16.5 ns.
     - serious
     - Whole-period pipeline stages, fast adders, gains as a mantissa and a shift, the real latency in
       the gain computation.
     - Not done yet (``flow``, ``thoroughlock:spec:setup_slack``).
   * - R19
     - The divider's 1.43 to 2.22 ns restart lag makes relock 2.3 to 3.4 µs.
     - serious
     - A divider preload computed from the first conversion after a restart.
     - Not built yet (``sequencer``, ``standby``).
   * - R20
     - Lock benches at three corners would take CI to about nine CPU hours.
     - serious
     - KLU for every transient, the TDC decks at a 20 ps maximum step, a settling run of 1.0 µs, and
       every bench printing its CPU seconds.
     - The ``cpu_s`` figure of every bench in the sign-off run.
   * - R21
     - The restart lag starts band search at the TDC's positive limit.
     - serious
     - Search restarts with a fixed preload near -2 ns, and an out-of-range trial is decided by its sign.
     - Not built yet (``band_search``).
   * - R22
     - Counting edges from catch to freeze modulo three aliases by 33 steps.
     - serious
     - The frozen phase levels give each ring's count at the freeze, and the catch fixes the count at the
       catch within a window of three fast edges (``FREEZE_EDGES``). A slow count outside its two
       possible values reads invalid.
     - tests/test_tdc_code.py, with a freeze three edges late that must decode wrong or invalid.
   * - R23
     - A whole-cycle preload leaves relock over 2 µs after a warm wake.
     - serious
     - A second restart with the preload from the latest conversion.
     - Not built yet (``standby``).
   * - R24
     - A reference lost during standby hangs the wake.
     - serious
     - The divider runs free from DCO start, so the watchdog raises the flag.
     - Not built yet (``loss_of_reference``).
   * - R25
     - A 4-bit gain mantissa spends the peaking margin.
     - minor
     - A 5-bit mantissa.
     - Not built yet (``calibrations``).
   * - R26
     - Smaller netlist findings (bias resistor, tail current spread, buffer standby current, MIM bottom
       plates, size notes).
     - minor
     - To be mended block by block.
     - Not done yet (``review_minor``).

Review of the TDC's comparators and read-out
--------------------------------------------

The fourth landing's TDC failures were traced to the comparators and the read-out, and trial
simulations chose the circuits of the rebuilt TDC. Its cells are built and measured at block level,
and the sign-off's tdc bench runs the whole rebuilt TDC, but the loop still runs the first cut's TDC,
so most rows below name a block bench and the pending row that stands for the rest.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The plane's static master-slave comparator does not regenerate (about 66 ps a factor e), so a
       catch at its threshold hung 400 ps and was missed.
     - serious
     - tdc_arbiter: a symmetric NAND2 arbiter driven by the phases, with a dual-rail held output
       taken from the core's nodes by clocked inverters into a small lvt hold loop.
     - benches/arbiter.py (walking edge at three corners, thresholds over ten mismatch samples at
       tt). Its 250 ps at 0.1 ps of margin is missed (``tspc_comparator``, ``tdc_rebuild``).
   * - R28
     - Phase edges of 100 to 160 ps made a slow phase that rose 44 to 69 ps early read low.
     - serious
     - Three-stage tapered buffers in gro_slow and gro_fast, 50 to 52 ps at ss_hot into 40 fF.
     - benches/gro.py at three corners; the tdc bench prints the phases' edges under the plane's,
       counters' and latches' loads.
   * - R29
     - The arm hid three fast edges, and arming sooner catches on stale rows.
     - serious
     - A row arm in tdc_catch, latches cleared while the fast ring is frozen, catches of decided
       signals only.
     - tests/test_vernier_code.py (event model from the rows of power-up, a trim window, a good
       conversion and a wake); benches/plane.py.
   * - R30
     - The freeze path spans two edges and moves with the corner.
     - serious
     - A one-stage run gate in tdc_control, caught as one wired node on the catch latches (152 ps
       from a catch latch to the frozen rings at tt, 199 ps at ss_hot), and a window placed from a
       table.
     - benches/tdc_control.py (freeze timing at three corners); the tdc bench's conversions print
       the catch-to-freeze counts, which fill the table at tt and ss_hot; ff_cold is not measured
       (``tdc_rebuild``).
   * - R31
     - A lap count and frozen phases taken at different moments disagree by a lap.
     - serious
     - Regenerative phase latches clocked about 300 ps after the freeze, a counter on every phase,
       and the counter clear of both transitions chosen by the latched levels.
     - benches/tdc_control.py freeze sweep (no step other than 0 or 1 in 108 freezes, old rings);
       tests/test_phase_choice.py and tests/test_vernier_code.py (each ambiguous level read both
       ways).
   * - R32
     - The cycles bench judged the first correction against the preset word, 1.17 units under the
       fine lines, and counted a cycle with no reading.
     - serious
     - Each cycle is judged against the rest level (preset plus the always-on unit and the dither's
       mean), after one warm-up conversion printed apart.
     - tests/test_measure_cycles.py; the cycles bench at tt (10 of 10).
   * - R33
     - The fast trim's binary search ends up to 0.27 % off the ratio.
     - minor
     - A bracket of the code and the next one after the search, and bands.
     - benches/gro.py (within 0.05 % at three corners and nine of ten samples). The DAC step is
       0.057 to 0.073 % against 0.05 % (``trim_dac``).
   * - R34
     - A decision can change when a phase falls.
     - minor
     - A latch transparent while the fast phase is high, and slow phases high longer than fast ones.
     - benches/arbiter.py (both phases falling in either order, both held at ss_hot by hand);
       benches/gro.py (slow high 93 to 106 ps longer).
   * - R35
     - The positive range is shorter than planned.
     - minor
     - The plan's figures corrected; band search keeps its phase negative.
     - Not measured on the rebuilt TDC yet (``thoroughlock:spec:tdc_range``).
   * - R36
     - The planned sense-amplifier flip-flop does not regenerate.
     - serious
     - The arbiter of R27 with a dual-rail latch and a row arm.
     - benches/arbiter.py, as for R27.
   * - R37
     - One fixed decode window cannot hold at every corner.
     - serious
     - A window base from a table indexed by the full-code slow edge count.
     - tests/test_vernier_code.py (every count in each window and one outside). The table's two
       entries come from the tdc bench's counts at tt and ss_hot; ff_cold is not measured
       (``tdc_rebuild``).
   * - R38
     - Rows read false leading ones after the release.
     - serious
     - Catch gates of decided signals only and a row arm.
     - tests/test_vernier_code.py (event model, the newest slow edge 0.05 to 100 ps before each of
       the first three fast edges, a fast phase frozen high); benches/plane.py.
   * - R39
     - A falling slow phase moves a held decision.
     - serious
     - The catch no longer reads the older comparator of its row; slow phases high 30 ps longer; a
       conversion with no catch ended at the sample.
     - benches/gro.py (high times); benches/tdc_control.py (time-out). The conversions across one
       step at ss_hot are not run (``tdc_rebuild``).
   * - R40
     - The slow trim code does not tell the corner.
     - serious
     - The window placed from the full-code slow edge count, counted again at every wake.
     - tests/test_vernier_code.py (table lookup). The count's measurement and the crossings are not
       run (``tdc_rebuild``, ``corners``).
   * - R41
     - Standby breaks the counters' relation.
     - serious
     - Counters cleared together while frozen, the clear state loaded into the decoder.
     - tests/test_vernier_code.py and tests/test_vernier_rtl.py (restart from every clear state).
       The logic's wake is not built (``standby``).
   * - R42
     - A request latch in the slow input is too slow.
     - serious
     - The arbiter driven by the phases themselves.
     - benches/arbiter.py, as for R27.
   * - R43
     - A row still holding last lap's decision catches one row late.
     - serious
     - A freshness flag for each row qualifies its catches; catch latches set by full pulses.
     - benches/plane.py by hand with the present cells: 14 of 14 intervals at ss_hot, 12 of 12 at
       tt and 12 of 12 at ff_cold, the thresholds' neighbourhood included (``tdc_rebuild``).

Review of the rebuilt TDC and the room left in CI
-------------------------------------------------

A repeat of the whole sign-off on a clean clone, with the rebuilt TDC in the tdc bench and the first
cut's TDC still in the loop, found the benches too slow for CI and the rebuilt TDC short of its
restart and mismatch figures. The rows name the bench or make target that now covers each fix and the
pending row that stands while it misses.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R44
     - CI took 70.5 minutes and about 405 CPU minutes with loop and cycles at tt alone and no model,
       power, logic or flow bench; the tdc bench took 33 to 35 CPU minutes a corner.
     - serious
     - The trim runs on the rings' own deck (benches/ring_trim.py), loaded by the input devices of
       the plane, the catch, the phase latches and the counters, in one transient from one power-up
       solve with the codes stepped inside it; the whole TDC checks the trimmed codes once a corner;
       every bench prints cpu_s, the tdc bench its trim's and its stages' apart.
     - Every bench's cpu_s in the sign-off run against the CI table of the plan (the tdc bench took
       747 to 787 CPU s a corner in ``signoff sim``, against 1,200). A mismatch sample takes 83 to
       292 CPU s, against 360, since the trim DAC steers each idle leg into a dump diode and a code
       change no longer kicks its diode node (``trim_dac``).
   * - R45
     - The whole-TDC decks' 20 ps step left the ring ratio 0.29 to 0.59 % off.
     - serious
     - Every ring deck holds its step to 10 ps while a ring runs or a source moves and 50 ps while
       both rings are frozen.
     - ``make ring-step``: the ratio at the trimmed codes at 10 ps against 1 ps, -0.014 % at tt,
       -0.019 % at ss_hot and -0.005 % at ff_cold.
   * - R46
     - A mismatch sample gave its one walked threshold to all nine comparators.
     - serious
     - benches/plane_walk.py walks the nine arbiters of the plane in one deck, each with its own
       devices and inputs.
     - tests/test_plane_walk.py (nine thresholds of known DNL, and one missing, which fails); the
       tdc bench in the ten samples (``thoroughlock:spec:tdc_dnl``).
   * - R47
     - The loop locks on the first cut's TDC, which the product will not have.
     - serious
     - The loop and cycles benches move to the rebuilt TDC once both lock at tt within their CPU
       lines, and the first cut then leaves the project.
     - lock_typical and lock_cycles_typical with the rebuilt TDC's cells in the loop and cycles
       benches. Not met yet (``tdc_rebuild``).
   * - R48
     - The held output at ss_hot is clean only 479 to 649 ps after the later edge, so 6 of 15
       conversions decode there.
     - serious
     - A fourth attempt at the comparator's output stage, after the rest of the specification.
     - The comparator's walking-edge run in the tdc bench; ``thoroughlock:spec:tdc_step``,
       ``tdc_range`` and ``tspc_comparator``.
   * - R49
     - A ring's first lap after a freeze depends on where it froze, up to 7.8 % at tt.
     - serious
     - The gro bench restarts each ring from freeze points every 20 ps or less across a lap and
       prints the first lap's error on the ring nodes and on the buffered phases; a copy of each
       ring holds the starved rail through a freeze. The stages' own share (a node in flight moves
       on after the freeze, and the enables' charge at the restart) is not mended.
     - benches/gro.py at three corners, its freezes placed from each ring's own edges (gaps under
       20 ps), where the first node edges still lie up to 2.9 % of a lap from the ring's own time at
       tt and 3.7 % at ss_hot; ``make tdc-shaping`` (31 conversions of one interval, each from where
       the last froze), whose running sum spans 4.9 steps at tt against 2; the settling run's
       diagnosis, which puts the readings' scatter on each ring's time lost at its restart
       (``gro_restart``).
   * - R50
     - A model TDC fitted from the thresholds alone would convert at corners where the transistor
       TDC does not.
     - serious
     - The model's TDC takes its readings, end times and validity from the transistor TDC's
       conversions at the corner.
     - The model bench, not built yet (``model``).
   * - R51
     - The plan's first revision moved the model out of ngspice and the leaf cells into
       hand-written SPICE.
     - serious
     - The model stays in ngspice; tdc_arbiter, gro_slow and gro_fast are xschem schematics with
       their repeated gates as cells, and their generator left the project.
     - tests/test_schematics.py (device-for-device lists of the redrawn sheets); the model bench is
       not built yet (``model``).
   * - R52
     - loop and cycles, the longest benches, were listed last and started 38 minutes into CI.
     - minor
     - The configuration lists the longest benches first.
     - CI's wall time against the plan's table.
   * - R53
     - A falling slow phase moved a held decision at 0.1 ps at ss_hot.
     - minor
     - The fourth attempt's output stage holds the decision from the fast phase's fall.
     - The comparator's walking-edge run (``tspc_comparator``).
   * - R54
     - At ff_cold the starved rails read 2 to 10 mV frozen against 261 and 362 mV running in the
       trim's first windows.
     - serious
     - A copy of each ring's three stages on the same rail runs while the ring is frozen, in
       place of the sampled hold, so the rail keeps its operating point whatever the duty cycle.
     - benches/gro.py prints each ring's rail running and frozen at three corners, at full code and
       at the trimmed codes: within 5.2 mV at every corner (``signoff sim`` of benches/vernier.toml
       gro, schematic).
   * - R55
     - At ss, 1.71 V the DCO's buffers lost the clock; on the real clock the post-divider's
       release and the mux's enables missed their half cycle.
     - serious
     - Self-biased lvt buffer stages, faster release and enable paths.
     - clock_path and glitch benches, ``make clock-crossings``.
