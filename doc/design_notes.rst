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

The clock buffers lost the clock at slow process
   Each buffer was one AC-coupled, self-biased 2/1 µm inverter of standard devices followed by 6/3
   and 16/8 µm inverters. At ss and 1.71 V the first stage had a gain of one or less at 3.1 GHz, so
   the second could not follow it. At ss_hot ck_post never fell below 0.48 V under the post-divider's
   57.5 µm of clock gate and the post-divider missed every other edge (d2 up to 5 DCO cycles, d4
   and d8 at half rate), and at 27 and -40 °C no divided clock came out at all (clock_path bench
   at 79136d7, `signoff sim` at ss_hot and at ss_hot with the temperature moved). The benches had clocked
   the dividers from an ideal pulse, and the one bench with the real path ran at tt alone. The first
   two stages are now both AC-coupled and self-biased, with lvt nfets (4/2 and 8/4 µm), so each meets
   its own threshold, and ck_post has two more stages (12/6 and 30/15 µm). With the post-divider's
   and the mux's mends under Clock path, `make clock-crossings` at 4305fcd (the clock_path bench at
   tt, ss_hot and ff_cold, each at 1.71 and 1.89 V and -40, 27 and 125 °C) divides exactly in all 18
   runs, with ck_post 44.9 to 50.4 % high and d2 and d4 falling within 0.071 to 0.118 DCO periods of
   d8. On a deck run by hand, with the tank replaced by a 0.40 V sine, every divided clock stayed
   right up to 3.5 GHz at ss, 1.71 V, -40 °C, and with a 0.33 V sine. On that deck at tt the two
   buffers draw 3.7 mW with their loads' clock gates, against 2.6 mW before and the plan's 2.0 mW.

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
   so done rose 3.5 to 8 ns after the earlier edge with fb_clk 150 to 210 ps late, past the logic's
   sampling point on the reference's falling edge. The decoder also assumed that the rings froze
   between 195 and 290 ps after the catching fast edge, which the comparators reach only 230 to 310 ps
   after that edge. The stop no longer races the catch. Each row and column has a catch latch, the
   first one set freezes both rings, and the logic reads the latched row and column, both lap counts
   and the three frozen phase levels of each ring. The phase levels give each ring's edge count at the
   freeze exactly, and the catch row and column fix the count at the catch modulo three. The freeze
   follows the catching edge by four to six fast edges (``FREEZE_EDGES``), a spread of two edges that
   the row-to-row timing of the plane bounds, so the count at the catch is unambiguous.

A stale comparator output made a false catch
   With the TSPC comparator, rows 0 and 2 both led column 0 for 200 ps at tt, and a catch latch set
   although no fast edge had overtaken a slow one. Row 2 had kept its previous output for a whole lap.
   Its data had risen 57 ps after the clock, the input node collapsed while the evaluation stage was
   still discharging against the keeper on y, and the ratioed fight left the old state in place. The
   same race made a falling input count only when it came 100 ps before the clock.

The TSPC comparator could not be made symmetric
   Two TSPC variants were tried at tt with a walking data edge. With the keeper removed and the input
   stage clocked on both sides, the input node charged too slowly through its two series pfets, so
   falling data needed more than 60 ps of setup. With an input inverter in front, rising data needed
   more than 60 ps. The comparator is now a static master-slave flop with transmission gates and
   clocked feedback, which regenerates a near-coincident sample in its master loop. With a 50 ps data
   edge it takes rising data up to 37 ps and falling data up to 7 ps before the clock, and its output
   settles 140 to 260 ps after the clock. The cell keeps the name tspc_cmp, and the specification's
   TSPC comparators stay on the pending list.

A rippling lap count kicked the loop
   A lap-counter bit still between the rails at the logic's sample is read as either level, and the
   decoder accepted lap differences up to 63, so a wrong bit 3 to 5 made a reading 288 to 1,150
   steps wrong, which the filter took in full. Between two catches a ring runs under 16 laps (from a
   catch to its freeze, about 1.2 ns, then from its start to the next catch, at most 7 ns with fb_clk
   5 ns ahead), so a lap difference over 20 now flags the reading invalid, in the model and the RTL
   alike. In the settling run at tt this took out the large kicks, and the lock flag rose at cycle 82
   (8 lock cycles). A wrong bit under 4 still passes: at cycle 45 one moved the phase by 0.9 steps and
   restarted the lock count. The cure is a conversion that ends, ripple included, before the sample.
   The twelve bits serve the trim windows; a conversion needs only the laps since the previous catch,
   so the decoder now takes the lap differences from the low five bits. A carry ripples about 170 ps a
   bit through the static stages (1.04 ns to bit 7 in the settling run at tt, which left it between
   the rails at the sample in cycle 66), while bit 4 settles within 0.52 ns of the ring's last edge.

The comparator hangs when it samples at its threshold
   The catching comparator always samples within a step of its threshold. In a walking-edge run at tt
   with 40 ps edges (data stepped by 1 ps a cycle, three comparators and the front end's gates as
   load), the static master-slave comparator's clock-to-output delay grows from 135 ps to 275 ps as
   rising data nears the threshold, about 66 ps for each factor e of the margin that remains. In a
   check of eight conversions at 191 ps, one missed its catch: the master had not resolved when the
   clock fell, the slave took the mid-level, q stayed near 0.8 V for 400 ps, the catch gate gave a
   runt (0.48 V) that set no latch, and the rings ran on to the next catch, so the conversion ended
   5.5 ns after the earlier edge, past the logic's sample. Two versions with both loops on small nodes
   of their own were tried. With keepers twice as wide, rising data had to come 63 ps before the
   clock, so in the TDC some slow phases were never seen high and no catch formed; with the keepers
   as before, it had to come 51 ps before, and a marginal sample took 43 ps a factor e. Neither is
   used; the comparator stays on the pending list.

The phase edges are 100 to 160 ps long
   The two-stage phase buffers drive about 40 fF each from a first stage with a 0.42 µm pull-down,
   so the comparators' clock and data rise in 100 to 160 ps (10-90 %). A transmission gate closes
   gradually over such a clock edge, and the master follows its data late: early in a conversion a
   slow phase that had risen 44 to 69 ps before a fast edge was still seen low, so a catch in the
   first fast edges was missed and the conversion took the next one, twelve fast edges (2 ns) later.
   In the settling run with the fitted divider edge most conversions near the lock point ended 3.9 to
   4.4 ns after the earlier edge, and in 3 of 89 a lap-counter bit was still between the rails at the
   logic's sample (the ripple lasts up to 0.9 ns after the freeze); read as either level, each made
   the next reading hundreds of steps wrong, and the loop, kicked three times, never raised its lock
   flag in 0.9 µs. Tried: four-stage phase buffers with a taper of about three (last stage
   10.08/5.04 µm), which gave 50 to 55 ps edges; conversions at 216 ps then ended 1.7 to 2.7 ns after
   the earlier edge, but readings of one interval alternated by three steps, the tdc bench at tt
   stopped on a frozen phase read at 0.44 of vdd, and the cycles bench fell to 7 right cycles of 10
   (5 of the 10 mismatch samples gave figures, against 1); a settling run with them was stopped
   before it ended. Reverted; open with lock_typical. Also tried: arming the catch latches sooner,
   with the arm delay's inverters at L 0.15 µm instead of 0.45 µm, so that a catch in the first fast
   edges counts; the latches then caught at the start, and most conversions of a sweep did not
   decode. Reverted.

The first coincidence came before the catch was armed
   In hand runs of the tdc deck at tt that kept the plane's internal nodes (six conversions at 160 ps
   and six at 280 ps, fb_clk driven as by the behavioural divider), a catch formed when a fast phase
   trailed a slow one by 10 to 35 ps at the phase buffers' outputs. At 160 ps the fast ring's first
   edges already trailed by only 15 to 20 ps, so the coincidence fell within the first three fast
   edges, before the arm and before every row of comparators had sampled in this conversion. No catch
   formed there, and the conversion waited for the next coincidence, twelve fast edges later: done
   rose 3.6 to 3.9 ns after the earlier edge. At 280 ps the coincidence came six to eight fast edges
   in, and done rose 3.0 to 3.1 ns after the earlier edge; one conversion in six caught about five
   fast edges sooner and read 4 steps low. The loop had locked near 10 steps,
   where every conversion took the second coincidence. The logic's target is now 15 steps, so the
   loop locks near 20 steps (the TDC reads 4 to 5 steps under the interval at tt), and the loop
   bench's check converts there. The plan's 8-step target kept the arbiter away from its metastable
   point, and 15 steps still does. The arm is not moved, since arming sooner let stale rows form
   catches. The dead zone of about three fast edges stays a TDC fault: at another corner or mismatch
   sample the lock point can fall into it.

A frozen node at the phase buffer's threshold rose late
   In a hand run of 21 conversions between 140 and 200 ps at tt, a ring node frozen while rising held
   0.95 to 1.01 V, at the first buffer stage's threshold. That stage, balanced, moved its output
   slowly, and in 12 of the 21 conversions a phase rose 200 to 860 ps after the enable fell. In the
   settling run a slow-ring phase rose 0.78 ns after the ring stopped, clocked the lap counter, and
   left bit 2 between the rails at the logic's sample (cycle 45); the next reading was 283 steps
   wrong. Tried: a weak keeper from each phase back to the first stage's output (0.42/0.42 µm at
   L 0.5 µm); it moved the threshold but regenerated only through the 40 fF phase wire, and late
   edges reached 1.56 ns. A Schmitt-trigger first stage slowed the slow ring (102 against 97 ps a
   stage at slow code 36), and the fast ring's trim then failed. Both reverted. With the lock point
   moved, conversions end about 0.7 ns sooner, so most late edges settle before the sample. A keeper
   that acts only while the ring is frozen now resolves such a node (see the settling run's lost lock
   margin under DCO).

The check's first conversion ran past the deadline
   The first conversion of the loop's check starts from the rings' power-up state and only gives the
   decoder its previous reading. In a hand run of the check with the divider's edge it ended 4.58 ns
   after the earlier edge, past the 4.5 ns deadline, and stopped the check. It must now end within
   half a reference period; the deadline holds for the conversions that are decoded.

The starved rail collapsed while the rings were frozen
   The mirror kept sinking current with the footers off, so vt fell to a few mV, and after an 8 ns
   freeze the slow ring's first laps ran 529, 563 and 583 ps against 643 ps. Inside a conversion the
   slow ring's edge spacing rose from 160 to 200 ps and the fast ring's from 157 to 174 ps, and
   readings missed by up to 5 steps. A follower from vdd gated by en_b (W 1.36 µm, L 1.5 µm) now
   carries the mirror current while the ring is frozen and holds vt about 30 mV under its running
   mean. Its gate area kicks vt down at restart by about the amount that the first lap needs. After
   the fix the first five laps are within 0.43 % of the steady period at tt at the 10 ns freeze point,
   and within 1.15 % over 16 freeze points. At ss and ff with the tt codes the worst lap is still 3.6
   to 5.9 % off, because the follower's vt moves twice as much across corners as the ring's own.

The trim had measured the rings inside that transient
   With vt held, slow code 29 gives 103 ps a stage, not 90 ps, because the trim windows had been timing
   rings that were still recovering from the collapsed rail. The trim now fits the rising edges of all
   three phases of each ring, since a slow ring at the low codes gives too few edges of one phase in
   the 2.4 ns window. At tt it settles at slow code 48 and fast code 235.

A frozen ring coasted to a fixed state
   en_b followed en through one more inverter and the freeze dummy's gate, about 130 ps late, so the
   headers stayed on after the footers were off and the rising transitions ran on. Every ring stopped
   in the same state, the first edge after a restart came about 370 ps after the enable whatever the
   state at the freeze, and the residue that first-order noise shaping needs was lost. en and en_b are
   now each two stages from the enable gate, one of them an always-on pass gate, and they cross within
   a few ps. After the fix the first edge after a restart comes 154 to 357 ps after the enable,
   following the frozen state.

The rings run on for one edge after the enable falls
   The decoder had assumed four to six fast edges between the catching edge and the freeze. Counted in
   the waveforms at tt, the rings made six or seven, because an edge already in the phase buffers
   completes after the freeze. ``FREEZE_EDGES`` is 5 at tt, which puts six and seven inside the
   decoder's window of three.

The fast ring started late
   The fast enable falls through three series nfets of 1.26 µm, the slow enable through two of 1.68 µm,
   so the fast ring started about 110 ps later than the interval, 7 steps. The three are now 2.52 µm
   wide. At tt the enables then open 140 ps apart for a 120 ps interval and 147 ps apart for -150 ps.
   The readings still sit about 3 steps under the interval, and within 20 ps of zero the sign from the
   arbiter and the magnitude from the rings disagree. The loop locks 15 steps from zero, where neither
   matters, but both are TDC errors that the tdc rows will see.

The fast trim moves the slow ring
   The fast trim current loads the shared vbn, so at slow code 29 the slow stage read 90.40, 90.17 and
   89.90 ps at fast codes 180, 152 and 147. The trim now searches both codes together with secant steps
   and measures both rings in every window (246 CPU s for six windows instead of 631 s for fourteen),
   and it fails when the ratio ends more than 0.5 % from k/(k-1). In one mismatch sample the fast code
   stalled with the ratio 0.3 % off, so the fast DAC's binary weights must be reviewed at the carries.

The trim does not reach the corners
   In the first whole sign-off run the trim failed at both extremes. At ss_hot the slow ring gave only
   three edges in the 2.8 ns trim window, so it runs far slower than 90 ps a stage at its fastest code.
   At ff_cold the fast code could bring the ring ratio only to 1.1179 against 1.0909. The trim DACs
   need a wider range, or the rings need range bands, before the corners can be trimmed. In one of the
   ten mismatch samples at tt the slow ring also gave only three edges in the window.

Rebuilt TDC
-----------

The rebuilt TDC has its own cells (tdc_arbiter, tdc_catch, gro_slow, gro_fast, tdc_control,
phase_latch, lap_counter12, lap_counter5), the netlists spice/tdc_plane.sp and spice/vernier_tdc.sp,
the decoder model/vernier_code.py with rtl/vernier_decode.sv, and the block benches run by
``make tdc-blocks``. The sign-off's tdc bench (benches/vernier_tdc.py) runs it whole, and the loop
and cycles benches still use the first cut's TDC. Figures below are schematic, from the benches named, run by hand at the
corner named unless a ``signoff sim`` run is named.

The arbiter's output latch is too slow
   The arbiter core (two cross-coupled NAND2 gates with 2 µm lvt nfets, inputs at the top of the
   stacks) regenerates with about 16 to 20 ps at tt and 24 to 28 ps at ss_hot, but the buffer, clocked
   inverters and output filter behind it add about 240 ps at tt: a clean held decision takes 645 ps at
   0.1 ps of margin at tt (budget 250 ps) and none comes at ss_hot below 0.3 ps, where the core's
   nodes have not split when the fast phase falls (benches/arbiter.py). Each arbiter input loads its
   phase with about 20 fF by gate area, four times the plan's 5 fF. A rerun at ss_hot gave
   thresholds of -1.34 and -0.25 ps after a fast-first and a slow-first lap, a clean held decision
   478 ps after the later edge at 10 ps of margin and 732 ps at 1 ps, and nine failures: nothing was
   decided below 0.3 ps (below 1 ps on the slow side) nor in either slow-falls-first case.

   The walking deck showed where the time went. The buffers on the core's nodes sat near their own
   threshold while the core was near 0.8 V, the clocked stage behind them opened only once the fast
   phase's complement had fallen, and the hold loop (0.84 µm pfets, 1 µm lvt nfets) also carried the
   output filter, whose pfet drew from the other latch node. At 1 ps of margin at ss_hot the core
   had decided 160 ps after the later edge while p had not moved, and the hold loop then resolved
   from a state the clocked stage had barely set.

   The held output now comes straight from the core's nodes. A clocked inverter on each node (p is
   not b and q is not a while the fast phase is high, 3 µm pull-ups, input devices at the rails) sets
   a small lvt hold loop, which the fast phase's fall closes and which goes on resolving whatever
   the clocked stage left, and the outputs are NOR gates of one latch node and the other's inverse
   (slow first is p low and q high), so that each falls-first node drives its output directly. The
   clear forces both inverses high. The cross pull-ups of the core are 2 µm, so the losing node is
   back up in time for the clocked stage. Walking deck, by hand from build/dev with this cell's
   devices, clean held decision after the later edge at 3, 1, 0.1 and 0.01 ps of margin:

   ========================= ======================== ============================ ===========
   run                       thresholds (ps)          clean at 3, 1, 0.1 ps (ps)   held per e
   ========================= ======================== ============================ ===========
   1.5 µm rail devices, tt   +0.13 and -0.42          255, 270 and 315             22 ps
   1.5 µm rail devices, ss   -0.07 and -0.59          321, 343 and 424             36 ps
   0.84 µm rail devices, ss  -0.46 and -0.40          325, 354 and 465             38 ps
   ========================= ======================== ============================ ===========

   With 1.5 µm rail devices p's fall at the next rise kicked b through the device's overlap, so the
   threshold moved by 0.5 ps with the last lap's decision, and a slow-falls-first case at 0.1 ps
   from the slow-first threshold was decided the other way before the slow phase fell. With 0.84 µm
   the two thresholds are 0.06 ps apart at ss_hot and both slow-falls-first cases hold, with no
   failure in the walk. These trial decks left out the devices' junction areas. On the schematic
   netlist the tdc bench's walk gives clean held decisions 349, 415 and 485 ps after the later edge
   at 1, 0.1 and 0.01 ps of margin at tt (thresholds +0.24 and -0.73 ps, 1.5 µm rail devices) and
   479, 550 and 632 ps at ss_hot (thresholds -0.62 and -0.53 ps, 0.84 µm), with one slow-falls-first
   case at ss_hot decided the other way (signoff sim of the tdc bench). The 250 ps budget at 0.1 ps
   is missed.

The rebuilt TDC's conversions at tt and ss_hot
   With the new held output the tdc bench's conversion sweep decoded 15 of 15 conversions at tt
   (signoff sim at tt, arbiter with 1.5 µm rail devices and the flags of four inverters), for a step
   of 14.93 ps, but one conversion read three steps high: its coincidence was 1.8 ps from a
   threshold, its catch latched about 510 ps after its edge instead of 400, and the rings froze
   five fast edges after the catching edge, outside the window that the placeholder table gave
   (two to four). The bench also took the row's next edge for the catching one whenever a catch
   took longer than a row's lap, and so printed counts three edges short. It now takes the row's
   last edge at least 200 ps before the latch, and the window table holds the measured counts (four
   or five at tt, with 86 slow edges at full code, and five at ss_hot, with 67). Decoded with it,
   the same tt run reads within 1.62 steps of its fit out to 1.2 ns.

   At ss_hot a catch takes about 500 ps, a row's lap, and from the catch to done takes about
   0.87 ns (freeze, phase latches and the done delay), so 6 or 7 of 15 conversions decoded (two
   signoff sim runs at ss_hot). Those within a picosecond or two of a threshold caught a slow window
   late, and those with the reference leading by 0.35 ns or more ended after the logic's sample.
   Each such conversion also voids the next, whose reading is a difference from it. In the second
   run a counter bit sat at 0.69 of vdd at the sample of a conversion that had ended just before it,
   which stopped the bench; such a conversion now counts as failed, with the next, and is named in
   the bench's log.

   The walking-deck figures of the entry on the arbiter's output latch and the plane-deck figures
   of the entry on the freshness flags come from trial decks of the cell's devices without their
   junction areas. The plane deck on the schematic netlists at ss_hot
   set the right catch in 9 of 14 intervals (489 to 531 ps after the catching edge, none within
   0.6 ps below the threshold at 45 ps, and a set input left at 0.16 and 0.23 of vdd within 0.6 ps
   of the one at 60 ps), and in 12 of 12 at ff_cold, 307 to 466 ps (by hand, 546 and 523 CPU s).

The loop's port to the rebuilt TDC overran its bench
   The port of the loop's logic and benches to the rebuilt TDC was run again at tt (signoff sim of
   the loop bench on a branch with the port and the present cells). Its trim took seven windows and
   its check at 120 ps read 1.61 steps over the interval with four fast edges from every catch to
   the freeze, but the settling run with the whole transistor TDC had not ended when the bench's 60
   minutes ran out. With loop and cycles on the rebuilt TDC at three corners CI would not end within
   its 120 minutes, so the loop stays on the first cut's TDC.

Held-output trials that failed
   Trial decks of the cell's devices without junction areas, walked at ss_hot. A mutual-exclusion
   filter on the core's nodes into a clocked latch was undecided from 1 ps of margin down, since
   the filter draws its current from the losing node, which recovers through a 1 µm pull-up, and
   the latch had an undecided state of its own to fall into at the fast phase's fall. Skewed
   inverters on the core's nodes in its place were no better below 0.3 ps. A first form of the
   present cell, with the clocked devices at the rails and the input devices next to p and q, moved
   the threshold by 7 to 9 ps with the last lap's decision, because p's and q's swing at the rise
   went straight into the core through the input devices' overlap; the order is now the other way.
   With a NAND and a NOR behind p and q, a hold loop of 1.5 µm lvt nfets and 1.5 µm clocked
   pull-ups, the clean held decision came about 230 ps after the core's nodes had split at tt; with
   a lighter hold loop, 3 µm clocked pull-ups and NOR gates of one latch node and the other's inverse
   it comes about 185 ps after.

Fast decisions raced the freshness flags
   With the faster held output, a row whose slow phase had long been high showed its new decision
   about 60 ps after its fast edge, while the next row's flag still took about 100 ps to fall, so
   an idle catch gate was half pulled down (to 0.67 of vdd at tt in every interval of the plane
   deck, runs = 30, failures = 30). The flag's inverter is now 2.52/2.52 µm behind an AOI with
   3.36 µm pull-ups. That alone dropped the flag before the slowest catch at ss_hot (no catch in 10
   of 10 intervals), so the catch gate now has its catching row's decision at the top of a 2.52 µm
   stack, with the flag and the row before's decisions below it, already on. The plane deck
   (benches/plane.py by hand, arbiter with 1.5 µm rail devices) then set the right catch with no runt in 15 of 15
   intervals at tt, 382 to 386 ps after the catching edge, 10 of 10 at ss_hot (483 to 494 ps) and
   10 of 10 at ff_cold (304 to 306 ps). At ss_hot within 0.6 ps of the threshold, 7 of 8 intervals
   passed; at 45.6 ps h2 set 510 ps after its edge and its set input fell only to 0.11 of vdd.

   In those runs the flag was the last input of the catch gate at ss_hot: it rose 75 ps after the
   catching decision, four inverters, the AOI and its inverter after the row's edge, a delay sized for
   the old held output, which let go of the last lap slowly. The new one lets go within two stages of
   the edge, so the flag now rises two inverters after it. With the narrow rail devices of the
   arbiter, the plane deck then set the right catch with no runt in 14 of 14 intervals at ss_hot,
   426 to 458 ps after the catching edge (479 to 538 ps within 0.6 ps of the threshold, where the
   neighbouring catch one edge earlier set), 12 of 12 at tt, 341 to 422 ps, and 12 of 12 at
   ff_cold, 272 to 286 ps, with 83 to 158 ps from decision to catch latch (637, 470 and 593 CPU s).

Arbiter trials that failed
   Input pull-ups of 0.42 µm, meant to slow the grant's move at the fast fall, left the nodes
   recovering at the next lap. A shared tail in the latch's input pair shorted its outputs while both
   arbiter nodes were high, and the latch state coupled back into the arbiter and moved its threshold
   by about 10 ps, so buffers now separate them and the hold loop is off while the fast phase is high.
   Delay-chain release and arm windows took 150 to 250 ps at ss_hot and were dropped for an arm per
   row in tdc_catch. Inputs at the bottom of the stacks left the stack nodes holding the last lap, 5 ps
   of hysteresis; with them on top it is 0.2 to 1.1 ps. The threshold still moves with the previous
   lap's decision by 1.09 ps at ss_hot, and over ten mismatch samples at tt it spans -1.38 to
   +0.01 ps (sigma 0.48 ps), three of them outside ±1 ps.

A mutual-exclusion filter speeds the arbiter but not the plane
   A trial cell took the held output straight from the core's nodes through the classic
   mutual-exclusion filter, with one light clocked inverter on the fast phase (2 µm cross pull-ups,
   1.5 µm input pull-ups). In the walking deck it was clean 228 ps after the later edge at 10 ps of
   margin and 353 ps at 0.1 ps at tt, 298 and 378 ps at 10 and 1 ps at ss_hot, 274 ps at 0.1 ps at
   ff_cold, with the threshold within 0.07 ps of zero both ways at every corner and about 5 to 6 fF
   on each input. Below 0.3 ps at ss_hot it stayed undecided: the core's nodes were only 0.4 V apart
   when the fast phase fell, and the filter passes nothing until they split by a threshold, so the
   latch has nothing to regenerate. The last lap's decision cleared about 200 ps into the new lap,
   and in the plane deck at ss_hot a stale catch set before the right one in both intervals run. The
   cell was not adopted. Its figures name a cell that is not in the project.

A core that holds until both phases are low decides every margin but misses the plane
   A trial cell kept the core (2 µm lvt nfets, inputs at the top of the stacks) but restored each
   node only while both phases were low, through a 2 µm device on its own phase in series with a
   5 µm device on a buffered copy of the other phase. A phase that falls first then moves no grant,
   and a grant not yet clean at the fast fall goes on resolving in the core until the slow phase
   falls. Clocked inverters on the two core nodes gave p = not a and q = not b while the fast phase
   was high, with lvt pull-downs that kept p and q low while the core sat near mid-rail and a
   pull-down on the fast phase's complement that cleared both for an inverter delay after the fast
   rise. From the fast fall a cross-coupled loop, its pull-ups switched at the nodes, held p and q,
   and each output was p or q through an inverter switching well above their metastable level.
   In the walking deck it had no failure at any corner, slow-falls-first cases included (clean held
   decision on the slow side, the fast side within 10 ps of it):

   ======== ================= ============================== ========== =========== =====
   corner   threshold (ps)    clean at 10, 1, 0.1, 0.01 ps   held per e nodes per e  cpu_s
   ======== ================= ============================== ========== =========== =====
   ss_hot   -0.04 and +0.85   372, 394, 438 and 550 ps       33.6 ps    30.6 ps     622
   tt       +0.11 and -0.11   289, 311, 343 and 386 ps       15.9 ps    27.5 ps     715
   ff_cold  +0.11 and -0.05   224, 239, 270 and 300 ps       13.3 ps    21.9 ps     607
   ======== ================= ============================== ========== =========== =====

   It still missed the 250 ps at 0.1 ps: at ss_hot the core's nodes were half the supply apart only
   235 ps after the later edge, and p, q and the output added about 200 ps. Each phase carried
   9.9 µm of gate, and the kick on the later phase was 75 mV at ss_hot, as in the present cell. In
   the plane deck at tt it set the right catch in 25 of 30 intervals, 433 to 456 ps after the
   catching edge and 150 to 160 ps from decision to catch latch. From 56.5 to 58.5 ps, where
   fast first (1, 1) is 1.5 to 3.5 ps from its threshold, that decision came about 300 ps after its
   edge, and row 0's decisions, which the catch also reads, were cleared when row 0's phase rose
   again 330 ps after the catching edge, so h3 never set and h7 caught instead (at 56.5 ps h3 set
   476 ps after its edge). At ss_hot it set no catch in any of 30 intervals, since its decisions
   came 370 to 440 ps after their edges, after that clear. The present cell fails there only at
   58.0 and 58.5 ps. It keeps showing the last lap's decision for about 200 ps into the new lap (at
   ss_hot), which leaves the catch more time. The cell was not adopted, and its figures name a cell
   that is not in the project.

   An earlier form of it had always-on loop pull-ups and no clearing pull-downs, so the loop held
   the last lap's state against clocked inverters driven from core nodes near 0.8 V. The losing
   output then rose to 0.45 to 0.98 of vdd after the winner was clean at 0.3 ps of margin and below
   at ss_hot. Its restore devices were 1.5 and 3 µm, and after a slow-first lap node a was still near
   1.55 V when the next lap began, so at ss_hot the threshold moved from -1.44 ps after a fast-first
   lap to +3.96 ps after a slow-first one.

Sampling latch trials that failed
   Nfet pass devices from the core nodes to a sampling latch passed only about 0.95 V at ss_hot, so
   a NOR output on the latch node left the losing output at 0.5 V. Transmission gates fixed the
   level, but the latch's pull-down stayed on for one inverter delay after the fast phase rose and
   pulled the core node low through the pass device, so at 20 ps of skew the core decided slow
   first. The latch was therefore coupled to the core through gates only. A filter output (a pfet
   from one latch node, gated by the other) made the clocked inverters drive the output load, and
   the held node crept from 1.1 to 1.4 V over 300 ps, so the trial cell above buffered each output
   from its latch node. With one head for the whole loop, switched by a delayed fast phase, the last
   lap's state held for about 100 ps into the new lap. With the head on the fast phase it still held
   for well over 100 ps, because the loop's pull-ups kept the shared head node's charge on the high
   side.

The plane catches at tt and ff_cold but not at ss_hot
   benches/plane.py walks the interval across one step with ring-like phases: 19 of 19 intervals set
   the right catch at ff_cold, 18 of 19 at tt (at 1.5 ps from a threshold the decision came after the
   row's flag had dropped, and h7 set instead of h3), and none of 8 at ss_hot, where the slow arbiter
   latch missed coincidences and caught never rose. Idle catch-latch inputs dip to 0.79 to 0.89 of vdd
   at ff_cold. These runs predate the two catch fixes below. After them, at ss_hot, h3 set in the 18
   intervals from 45.0 to 53.5 ps, 576 to 621 ps after the catching edge and 264 to 274 ps from
   decision to catch latch (with a runt on its set input in five), but caught stayed low in every
   run, nothing set from 54.0 to 58.5 ps, and h7 set at 59.0 and 59.5 ps, so no interval passed
   (1,031 CPU s).

The catch latches did not clear
   In the first whole-TDC conversions at tt, the latch set by one conversion stayed set into the
   next, so caught froze the rings at once and the fast ring never ran again. The clear's hold line
   came from a minimum inverter driving nine latches, which fell only to 0.79 V within the 170 ps
   clear pulse. The inverter is now 5.04/2.52 µm.

caught fell after the arm, and the fast ring's enable crept up
   With the latches clearing, caught fell about 250 ps after the clear (a three-high stack of 1.68 µm
   nfets), after armed had risen for a conversion at 125 ps, so the run gate pulled the fast ring's
   enable back down and its pull-up went on through a 0.42 µm device: en_f took about 1 ns to reach
   1.6 V and the fast ring ran slow at the start of every conversion. The caught stack is now 5.04 µm
   with 5.04 µm pull-ups, and the run gate's pull-up on caught matches the one on armed (10.08 µm).
   With both fixes the plane deck at tt set the right catch in 28 of 30 runs (at 58.0 ps the catch
   latched 540 ps after its edge, and at 58.5 ps h7 set instead of h3), 179 to 183 ps from decision to
   catch latch, 1,166 CPU s; the freeze sweep at tt gave no failure in 72 ring readings
   (``make tdc-blocks TDC_CORNER=tt``).

The freeze path and the clear were slow
   In whole-TDC conversions at tt the catch latch reached caught 343 ps after it set, and both
   enables fell 466 ps after it: each NOR3 of three catch latches pulled its output down through a
   0.42 µm nfet into the 5.04 µm gates of the caught stack. The rings ran five or six fast edges
   from the catching edge to the freeze. The same gates made the clear late. The catch latches let
   go about 130 ps after the hold line fell, and the catch gates held no set, but caught then fell
   through a three-high pfet stack and a three-high nfet stack, 280 ps after the latches and after
   armed, so the run gate stopped the slow ring again for 133 ps and that conversion and the next
   caught nothing.

   caught is now one wired level. Each catch latch drives a 3.36 µm nfet on caught_b, which keep
   precharges during the clear and a 0.42 µm keeper holds, and a 16.8/3.36 µm inverter skewed for
   the rise drives the run gates, whose stack is now 13.44 µm. Each latch has its own 1.26 µm clear
   device on clr_catch, and clr_catch is the NAND of the two edge pulses, a stage ahead of the edge
   latches, so the later edge clears once more before the fast ring starts. The run gate is armed by
   run_armed, taken from both edge latches through three long-L inverters, which rises after both
   enables are up. Every start then goes through the same 10.08 µm pull-up whatever the interval,
   where before the fast ring started through armed's pull-up or caught's depending on whether the
   arm had come, and the 1.68 µm pull-up on caught only holds go. The stop latch keeps armed.

   The figures below come from a freeze-path deck (tdc_control, tdc_catch, both rings and the phase
   latches, with the catch gate's inputs driven) and, for the first column, from whole-TDC
   conversions at the untrimmed codes (1, 11, 2, 40), both run by hand. Times are from the catch
   latch's rise to each net's mid-supply crossing; the last column is the time by which caught is
   low before en_s rises.

   ========  ==============  ======  ============  ==========  =========  =======  ============
   Corner    en low (conv.)  caught  en_s, en_f    en_b high   phase_clk  done     caught early
   ========  ==============  ======  ============  ==========  =========  =======  ============
   ss_hot    204 ps          119 ps  199 ps        209 ps      348 ps     670 ps   136 ps
   tt        155, 156 ps     93 ps   152 ps        165 ps      270 ps     506 ps   116 ps
   ff_cold   113 ps          73 ps   112 ps        125 ps      211 ps     388 ps   98 ps
   ========  ==============  ======  ============  ==========  =========  =======  ============

   phase_clk and done are counted from the freeze, and done now follows phase_clk through two short
   inverters. Both rings start about 320 ps after their edge latches at tt, within 3 ps of each
   other (401 and 414 ps at ss_hot). A catch gate that still asserted its set during the clear would
   fight the clear device and leave h between the rails; the arbiters are cleared then, so none
   does. In the conversions the rings ran three fast edges from the catching edge to the freeze,
   against five or six before, counted at the phase outputs, and the catch latch set 340 to 380 ps
   after the catching edge at tt and 500 ps at ss_hot.

   ===========  =======  =======  ==============================================  =======
   Bench        Corner   Spacing  Result                                          CPU s
   ===========  =======  =======  ==============================================  =======
   plane        tt       0.5 ps   29 of 30 right (h7 at 58.5 ps, as before),      1,082
                                  143 to 150 ps decision to latch, dip 0.95
   plane        ff_cold  1 ps     15 of 15 right, 101 to 109 ps, dip 0.82         553
   plane        ss_hot   1 ps     none passes: h3 in 10 with its set input only   515
                                  at 0.11 to 0.31 of vdd (a runt to the bench),
                                  no catch at 55 to 58 ps, h7 at 59 ps,
                                  229 to 243 ps
   tdc_control  tt       20 ps    72 of 72 ring readings right                    650
   tdc_control  ss_hot   20 ps    69 of 72 right                                  567
   tdc_control  ff_cold  20 ps    72 of 72 right                                  1,063
   ===========  =======  =======  ==============================================  =======

   The plane runs at 1 ps spacing were made by hand with ``--spacing 1.0``. With the latch's set
   pull-up at 0.84 µm the ss_hot set input stopped at 0.66 of vdd and the chain took 272 ps, so the
   pull-up is 2.52 µm. The three tdc_control failures at ss_hot are all in the first lap: a frozen
   phase rose 540 ps after the freeze, after phase_clk (361 ps), so the latched state lacked that
   edge and the count read one low. The netlists before this change fail the same way there once in
   72 (the fast ring at the first freeze, 1,200 ps, 762 CPU s); this change starts the rings 29 ps
   later and freezes them 43 ps sooner after caught, so the sweep's freezes fall elsewhere in that
   lap. In one freeze of 36 at tt a latched phase settled 19 ps after done. In the time-out case
   done rises 920 ps (ss_hot), 720 ps (tt) and 575 ps (ff_cold) after the sample, so the conversion
   is flagged.

Whole-TDC conversions at untrimmed codes seldom catch
   With the rings at 80 and 69 ps a stage (codes 1, 11, 2, 40), two of three conversions caught at
   tt, none of three with fb_clk 40 ps later, and one of three at ss_hot and at ff_cold. In one
   missed coincidence at tt a fast-first decision at 21 ps of margin came 369 ps after its edge and
   overlapped its row's flag by about 100 ps, so the catch gate's output fell only to 1.2 V. At
   ff_cold a catch gate gave a runt to 0.48 V, which drove its catch latch to 1.06 V and let it fall
   back, and caught did not move. The flags are timed for 82.5 ps stages, so these runs do not judge
   the catch. Open, for trimmed conversions.

The freeze hold starts from nothing
   In whole-TDC conversions the fast ring's starved rail sat at 0.08 V at the start of a conversion
   and rose to its running 0.3 V over about 1 ns: the freeze hold samples its replica only while the
   ring runs, and from power-up a 2 ns conversion in every 10 ns does not charge its 0.5 pF. The logic
   trims before it converts, which charges the hold, so vernier_tdc.py starts every deck with the
   rail where its latest trim window left it and the hold at the replica gate's running level. The restart error after an 8 ns freeze is
   still 1.4 to 1.7 % at ss_hot, 0.7 to 0.9 % at tt and up to 2.1 % under mismatch (benches/gro.py),
   against 0.5 %: the follower's drain voltage differs from the replica's. Open: a cascode on the
   follower.

A saturated replica misreads a mirror in triode
   The first freeze hold's replica leg drained into a pfet diode, so it ran saturated while the
   starving mirror sat in triode at low vt, and the follower over-supplied the frozen rail (85 to
   92 mV against 57 mV running at full code at tt). The replica's drain is now held at vt by a matched
   nfet pair on one gate, whose diode sets the follower's gate, and the pair's pfet mirror is a long
   lvt device for headroom and matching. A single wide follower had needed a ratio of 7.2 for 9
   because of its narrow-width shift, so the follower is nine unit copies of the diode. Its source
   floats while the ring runs and falls to vt at the freeze, which pulled a 0.5 pF hold down about
   30 mV and the rail 16 mV, so the hold capacitor is 1.5 pF. The slow ring's band legs are 30 and
   70 units, and the fast ring's 30, 70 and 30 units on a 110-unit mirror, so that every replica leg
   is exactly a tenth. Two trials failed. Nine copies of the replica's whole
   branch with a sampled pfet source left the frozen rail undefined below its level, and dummy mirror
   legs that kept those copies running doubled the load on the mirror gate and coupled into it at
   every freeze, so the laps after a restart ran 2 to 4 % short for several nanoseconds.

The first lap after a restart at full code runs short
   The enable edges of a freeze kicked the isolated foot and header nodes beyond the rails (a foot at
   -0.22 V and a header at 1.95 V at tt), which bent the first fall of the ring node after the restart
   so that its phase buffer answered late: at one freeze point at full code at tt the slow ring's node
   kept its first lap within 0.4 % while its phase ran 3.8 % short. Each foot and header now has a
   half-size dummy on the other enable, its drain and source on the node (1.5 µm nfet on en_b, 2 µm
   pfet on en). In freeze decks at full code at tt the slow ring's node then kept its first lap within
   0.1 % at three freeze points, and the fast ring's second to fourth laps were within 0.07 % at two of
   three, against 0.05 to 0.28 % before. A 2 µm dummy on the rail, gated by en_b, took back the 3 to
   5 mV by which the feet lift the rail for about a nanosecond at a restart, and cut the fast ring's
   first lap at full code from 1.01 to 0.73 % at ff_cold and from 0.88 to 0.64 % at ss_hot, but at the
   trimmed codes, where the rail sits at 170 to 520 mV, it pulled the rail below its level, and the
   fast ring's laps at ff_cold ran 0.48, 0.26 and 0.20 % short against 0.11 % without it. It was not
   kept.

A phase buffer loses its state in a freeze
   The phase buffers are not gated, so during a freeze the nodes of a buffer carry on to the levels
   that the frozen ring node gives them in DC. A buffer caught inside an edge then starts after the
   restart from another point than the one it had reached, and the first phase edge after the restart
   comes early or late by up to about 45 ps, while the ring's own node keeps its lap. The benches
   measure one freeze point, so their first-lap figures are one sample of this spread. Over eight
   freeze points 50 ps apart at the trimmed codes, the first lap after an 8 ns freeze was within 0.5 %
   at 7 of 8 points for the slow ring (worst 0.70 %) and 6 of 8 for the fast ring (worst 7.8 % long) at
   tt, at 4 of 8 (worst 1.03 % short) and 6 of 8 (worst 8.7 % long) at ss_hot, and at 7 of 8 for both
   rings at ff_cold (worst 0.79 and 0.92 %). The later laps were within 0.2 %, except 0.53 % after the
   worst first lap. At full code the buffers' inner nodes do not reach the rails between edges, and
   over six points 60 ps apart at tt the slow ring's first lap ran 2.8 to 3.9 % short at four of them
   while its node kept the lap within 0.9 %. At full code at ff_cold over six points 45 ps apart, the
   first laps were within 0.5 % at 2 of 6 points for the slow ring (3.6 to 3.9 % short at three, 9.7 %
   long at one) and 3 of 6 for the fast ring (worst 6.5 % long), against 3 and 2 of 6 for the cells
   before the dummies and the new fast DAC, whose fast ring's second to fourth laps ran 0.06 to 0.52 %
   long against at most 0.17 % now, except 0.47 % after the 6.5 % first lap. A first buffer stage 1.5
   times wider brought the worst at tt to 0.73 % but slowed the slow ring by 14 %, and a second stage
   two thirds as wide made it 5.2 %. A keeper on the first stage's output (0.42/0.5 and 0.42/1 µm)
   stopped the fast ring's phases at full code, since the first stage then no longer rose within the
   fast ring's low half. Open: phase buffers whose state survives a freeze while their outputs still
   settle for the phase latches.

The freeze hold's replica loop could rest with no current
   The matched pair and its pfet mirror form a loop that also holds with every device off. In the
   whole TDC at ss_hot the power-up solve left the hold capacitor at about 0.1 V, and once the ring ran,
   the sample switch pulled the pair's gate down to it, so the pair's gate stayed near 0.15 V, the
   frozen rail fell to a few millivolts and the rings' laps drifted 1.7 % within a trim window. A
   skewed inverter on the pair's gate now pulls the replica diode down while that gate is low, and
   lets go once it is up.

Trim windows that start away from the rail disagree
   The starved rail settles over several nanoseconds, so a window of 1 ns settling read 81.6 ps for
   the fast ring at band 1, code 128 after a full-code window, and 85.1 ps at code 127 after others.
   benches/gro.py starts each window from the rail level of runs in the same band and settles 5 ns,
   which trims both rings at every corner and in nine of ten mismatch samples at tt, at 26 windows and
   about 5 CPU minutes a corner with the phases loaded by 40 fF. The first whole-TDC trim ran a window
   again until its rails held within 2 mV over the measurement, and stopped at its first window at full
   code, where the slow ring's frozen rail sat at 85 to 92 mV against 57 mV running and took about
   1.4 ns to return (the saturated replica above).

Ring sizing
   A 1.5/0.42, 6/2, 20/7 µm buffer taper left the slow phases above mid-rail at ss_hot, and a
   3/2/2/3 µm ring on a 5 to 1 mirror ran 86.6 and 83.7 ps at full code there. The ring is 4/3/2/3 µm
   on a 90-unit (slow) or 110-unit (fast) mirror with 2.4/0.84 (slow) or 1.6/1.2 (fast), 8/3.5 and
   30/9 µm buffers: full code gives 73.87 and 79.38 ps at ss_hot, the slow phase is high 94 to 108 ps
   longer than the fast one, and the edges are 50 to 52 ps. Full code leaves the rail at 52 to 56 mV
   (slow) and 141 to 241 mV (fast), above the plan's 15 mV, because the fast DAC's fine steps span
   only 2.2 to 1 in current.

The fast DAC steps too coarsely
   The fast ring's need for 82.5 ps moves about 2 to 1 across the corners, and at the lowest band a
   code step moves the delay by about 0.63 of its step in current, against 0.45 near the ring's floor
   at ss_hot. Four bands of one relative span (740 base units and a 1.345 span) could not keep the mean
   step under 0.05 % of the ratio, which was 0.057 to 0.074 %, and still reach 80 ps at full code at
   ss_hot. The fast DAC's base became 1220 units, of which a set b0 switches off 80 and a set b1 160,
   so that the higher bands, where the delay follows the current less, take larger steps. Its mirror was
   110 units with band legs of 30 units (b0), 70 units (b1) and 30 units (both bits, through two series
   switches), and its local diode is 477 units. The mean step was 0.040 to 0.048 % in every band at the
   three corners, and the fast ring trimmed at band 0 code 75 (ff_cold), band 2 code 59 (tt) and band 3
   code 135 (ss_hot). The bracket's step at the trimmed code is 0.047 % at ss_hot and ff_cold but
   0.053 % at tt, so a step between two codes can still pass 0.05 % where the band's mean does not.
   Full code gives 79.38 ps at ss_hot. The mismatch samples, whose carry steps reached 0.26 % with the
   0.42/2 µm unit, have not been run on this DAC.

The bench froze the rings before the hold had settled
   benches/gro.py started each deck with the hold at the operating point's level and froze the rings
   7.5 ns later, while the hold follows the replica gate through its switch with a time constant of
   several nanoseconds, so at the freeze the hold was still 3 to 11 mV from the gate's running level.
   The bench now starts the hold and the gate at the gate's level from the trim window, as
   vernier_tdc.py does, and measures the restart at full code as well as at the trimmed codes.

The hold decks start from power-up
   benches/gro.py now gives the rings' rails and holds from the power-up solve, with only the ring
   nodes set, so the hold starts wherever the frozen circuit's operating point leaves it (0.90 V at
   tt, 0.11 V at ss_hot). Each setting (the trimmed codes and full code) runs three trim-like windows
   of 7.5 ns, each followed by an 8 ns freeze, and then 27 freezes walked round the lap, each after
   three laps and a 27th of a lap, with the rings on their own enables. For every freeze point it
   prints the first lap after the restart against the running lap, and the first edge's shift from
   where the ring's own time puts it, on the ring nodes and on the buffered phases, with the nodes'
   drift during the freeze and the rail at the restart. Both rings miss at every freeze point, so the
   bench exits 1; the freeze points do not cover the lap evenly either, because a restart moves the
   ring's phase.

The freeze hold did not settle within the trim's windows
   The 1.5 pF hold is charged through the sample switch by the replica's own current, about 8 µA, so
   from the power-up level it moved about 40 mV a window. After three windows at the trimmed codes at
   tt the hold was still 60 mV below the gate, and the frozen rails read 207 and 190 mV against 339
   and 301 mV running; the first laps after a restart ran 0.5 to 7.8 % short on the nodes. After
   twelve windows the hold was 6 mV from the gate and the frozen rails 17 and 16 mV low. The hold
   capacitor is now 0.25 pF, and a 1.8/1 µm nfet with its gate on the hold and its source and drain
   on en_b turns its channel off at a freeze as the follower's channel forms, which takes back the
   37 mV by which the follower's charge pulled the small hold down. At tt (signoff sim, commit
   50833c4) the hold is within 2 mV of the gate after three windows and the frozen rails are 361.1
   and 319.2 mV against 364.2 and 324.1 mV running at the trimmed codes, and 46.2 and 177.4 mV
   against 50.7 and 186.3 mV at full code. At ss_hot it does not settle: the power-up solve leaves
   the hold at 0.11 V, the replica's gate itself climbs from 0.42 to 0.82 V over the three windows,
   and the frozen rails are 44 and 36 mV against 171 and 125 mV running at the trimmed codes, and
   21 and 32 mV against 49 and 101 mV at full code. The rail still collapses at ss_hot, from the
   replica loop's slow start rather than the hold. Open.

The hold follows the conversions' duty cycle
   In the freeze sweep each run is 1.6 ns long, shorter than the rail takes to settle, and the hold
   samples the gate at the end of each run, so a small lift of the rail at every restart is carried
   into the next freeze. At tt the rail before a restart sat 22 and 29 mV above its running level
   after the sweep's first freezes (commit 50833c4), and the rings' first laps ran up to 3.2 and 6.0 %
   long on the nodes. The fixed point of this loop does not depend on the hold capacitor, so the
   1.5 pF hold reaches it too, only later. Two trials failed. A follower switched at its drain, or
   split between drain and source switching so that the charges cancel, dumped its drain's charge
   into the rail at every restart and made the first laps 10 to 46 % long. A switch between the rail
   and the mirror, with a 0.3 pF rail capacitor and the follower on the mirror's side, froze the rail
   but its own charge left the rail 60 to 80 mV low while frozen and the first laps 3 to 7 % long.

The sampled hold carried the restart's lift of the rail into every freeze
   A short deck of one ring, its rail and its freeze hold (benches/rail_hold.py in a first form,
   schematic at commit 547c6fe, tt) ran the slow ring at band 0, code 31 for 2 ns in every 10 ns from
   power-up, the run growing by a ninth of a lap each time so that the freeze points walk round the
   lap. The hold reached its fixed point only after about 130 ns, and there the rail sat 15.4 to
   16.6 mV above its running level (367.5 mV) before every restart, the hold 16 mV above the replica
   gate's running level, and the first lap on the ring nodes ran +1.7 to +3.2 % long (2.7 % rms over
   nine restarts). With the rail held at its running level by an ideal source, the same restarts gave
   0.92 % at worst and 0.37 % rms, so the rail carried about 2.3 % rms of the 2.7 %. The lift comes
   from the restart itself: the ring's first discharges after a restart raise the rail by 30 to
   45 mV for about 0.5 ns, since a rail of some 100 fF moves about 1 mV a picosecond, the gate
   follows the rail, and the 2 ns run is too short for the hold to average it out through its switch.
   An ideal switch that held the frozen rail at exactly the running level still left the first laps
   up to 3.1 % long, and at 19 mV below it 1.2 %, so no sampled level suits every freeze point. At
   ss_hot (band 1, code 37, with three trim-like windows first) the rail before the first restarts
   sat 206 to 105 mV low over the first 87 ns, the collapse of the design review's entry on the held
   rail at ff_cold, and was still moving at 400 ns.

A copy of the ring holds the rail through a freeze
   The sample switch, the hold capacitor, its charge dummy and the nine-unit follower are gone. While
   the ring is frozen, a copy of its three stages runs on the same rail with the enables swapped, each
   node loaded by its wire and by the gate area of a phase buffer's input (2.4/0.84 µm slow,
   1.6/1.2 µm fast), so the rail sees the ring's own load at every code, corner and duty cycle, and
   nothing has to settle from power-up. The replica pair stays and still returns its tenth of the
   mirror to the rail, so the ring's current and the trimmed codes are unchanged. The copy costs the
   current that the follower took, and adds the gates of three stages' enables to en and en_b.

   ======== ================ ======================= ======================= ==================
   corner   setting          slow rail running and   fast rail running and   rail before the
                             frozen (mV)             frozen (mV)             restarts (mV)
   ======== ================ ======================= ======================= ==================
   tt       trimmed          366.3 and 362.9         327.4 and 325.4         -4.5 and -2.5
   tt       full code        50.9 and 50.3           188.6 and 185.0         -1.2 and -4.3
   ss_hot   trimmed          214.3 and 209.9         171.6 and 168.4         -5.2 and -3.7
   ss_hot   full code        53.9 and 53.0           136.0 and 132.7         -1.4 and -3.8
   ff_cold  trimmed          517.9 and 516.7         483.5 and 484.5         -2.2 and +0.6
   ff_cold  full code        54.9 and 54.1           238.0 and 235.1         -1.4 and -3.7
   ======== ================ ======================= ======================= ==================

   These are the gro bench's (``signoff sim`` of benches/vernier.toml, schematic, commit 2df1727 at tt
   and 46b02ad at ss_hot and ff_cold), the frozen level over the last nanosecond of the third
   trim-like window's freeze, and the last column the worst of the 27 restarts of the sweep. The
   first window from power-up already holds within 4 mV (slow) and 7 mV (fast) at ss_hot, against
   171 and 44 mV before. The sweep's freeze points now spread over most of the lap (largest gaps 95 and
   32 ps at tt, 36 ps at ss_hot, but 390 and 305 ps at ff_cold), and 13 of 27 trimmed restarts on
   the fast ring at tt meet 0.5 %, but most still miss it: on the nodes the trimmed first laps reach
   +2.0 and +1.4 % at tt, +1.3 and +0.9 % at ss_hot and +2.4 and +1.9 % at ff_cold, and on the
   phases 4.7 and 4.9 % at tt and up to 14.9 % on the fast ring at full code at ff_cold. benches/rail_hold.py at
   commit 2df1727 gives at tt, slow band 0 code 31, the rail within 4.1 mV of its running level
   before every restart and first laps of +1.81 % at worst and 0.84 % rms, against 0.43 % and 0.23 %
   with the rail held by an ideal source; the fast ring at band 2, code 59 gives 2.0 mV, +1.01 % and
   0.58 % rms; the slow ring at ss_hot, band 2, code 13, gives 4.9 mV, +1.22 % and 0.61 % rms against
   0.35 % and 0.16 % (43 to 55 CPU s a run). What remains of the rail's share is the kick of the
   ring's first discharges after a restart; a 0.5 pF capacitor on the rail brought the tt worst to
   0.87 % (rms 0.68 %) and 2 pF to 1.03 % (0.68 %), and was not kept, since the trim's windows were
   not run with a rail that slows so much after a code change. The gro bench took 546 to 622 CPU s a
   corner, against 414 s at tt before, for the copies' devices.

A reset of the ring's copy pulled the rail down after every freeze
   A 0.42/0.15 µm nfet held one node of the copy at vss while the ring ran, so that the copy always
   started from a set state. The copy's first edge then came a stage late, and in the short deck the
   rail fell 24 to 36 mV in the first 0.4 ns after each freeze; ring_trim read the frozen rails 46 and
   47 mV under their running levels at tt (commit c5e27e2). Without it the copy runs on from where it
   froze, and the benches start its nodes from (vdd, 0, vdd) as they start the ring's, since a
   noiseless power-up solve leaves a symmetric ring at its balanced point. The trim still
   converges at tt, ss_hot and ff_cold on the codes it found before (about 30 CPU s a corner, commit
   2df1727), but over the first 0.4 ns of a freeze after its windows of 14 to 27 ns it reads the
   frozen rails 19 and 15 mV under their running levels at tt, 15 and 10 mV at ss_hot and 31 and
   37 mV at ff_cold, where the short deck after 22 ns windows at tt, with ideal complementary
   enables, reads 20 mV low over the first 0.1 ns and within 6 mV from 0.4 ns on. The trim deck's
   enables come from tdc_control's drivers, and a gap between en falling and en_b rising leaves both
   the ring and its copy off while the mirror still sinks its current. In the short deck an en_b
   30 ps late made the rail read 26 mV low over the first 0.4 ns of a freeze (83 mV at its lowest)
   and, through the overlap at the restart, made the first laps up to 6.5 % long (4.7 % rms), so the
   copy needs en and en_b within a few picoseconds of each other at the rings. The skew at the rings
   in the trim deck has not been measured. Open: en and en_b's skew at the rings, and the rail in
   the first nanosecond after a freeze in the trim.

A freeze moves the ring's nodes
   The ring stages switch at the rails (header and foot), so a node caught inside an edge goes on
   moving after the freeze as it shares charge with its stage's isolated header or foot node. At tt
   a rising node went from 0.65 to 1.24 V and the falling one from 1.8 to 1.2 V within 200 ps of the
   freeze, and the nodes drift 70 to 160 mV in the rest of the freeze. The first lap after a restart
   does not show it when the edge crosses mid-rail during the freeze, so the bench also prints the
   first edge's shift: with the 1.5 pF hold settled over twelve windows at tt the nodes' first edges
   came up to 2.2 % of a lap (12 ps) from the ring's own time, and the phases' up to 2.5 %,
   depending on the freeze point. Stages with the enable devices beside the node froze the node
   where it stood but ran at 164 ps against 88 ps at the same code, because each edge then also
   charges the stage's inner node. Open: this error is residue-dependent and is not shaped.

Gated phase buffers were too slow
   A phase buffer whose every stage has its enable devices beside the output keeps its edge in
   flight through a freeze, but the stack halves each stage's drive. A three-stage taper (first
   stage 2.4/0.84 µm with 3.6/1.26 µm enables, then 10.5/4 and 50/15 µm) and a four-stage one did not
   swing full rail at full code at tt, and the enables of the last stage (75/22.5 µm a phase) are ten
   times the load that tdc_control's enable drivers carry now. A local enable driver in the ring cell
   helps only if the ring's own stages switch on it too, since a buffer that freezes later than its
   node loses its state in the gap, and that moves the catch-to-freeze counts of the window table.
   Open, so the phases still lose an edge in flight at a freeze (up to 8 to 10 % of a lap on the
   fast ring's first phase edge at tt).

Thirty conversions of one interval
   ``make tdc-shaping`` runs benches/tdc_shaping.py at tt and ss_hot: the whole-TDC trim of
   benches/vernier_tdc.py, then 31 conversions of 8.37 steps in one deck, each starting where the
   last froze, and the running sum of the readings' errors against their mean. First-order shaping
   keeps the sum within a step of the interval, so within two steps of the readings' mean. Its first
   form started the conversions' deck from the bench's guessed holds, not from the trim's, and read 3
   to 12 steps as the holds travelled. From the trim's rails and holds (commit 8ca8188, ring trim on
   the rings' deck) it gave:

   ======= ============ ================ ============= ==========
   corner  valid of 30  readings (steps) running sum   CPU s
                                         span (steps)
   ======= ============ ================ ============= ==========
   tt      30           6 to 10          4.90          504
   ss_hot  10           8 and 9          1.60          617
   ======= ============ ================ ============= ==========

   At tt one reading of 6 steps among readings of 8 to 10 moves the sum by three steps, so an error
   that first-order shaping does not remove is left in the readings. At ss_hot 20 conversions ended
   after the logic's sample. Open, with the rings' restart.

   Its first form also printed a CPU time too small, because it read only the resource usage of child
   processes, while the conversions run in ngspice's shared library inside the bench. It now counts
   the shared library's CPU seconds as the other benches do, which gave the figures above.

Front-end trials
   The first freeze path took 142 ps from caught at tt through a 10 µm en_b inverter on the go node;
   a one-stage run gate with a pass gate to en and an inverter to en_b takes 72 to 77 ps. Chains of
   five L = 1 µm inverters took 2.3 ns and made the catch clear 484 ps wide, so the clear is taken from
   the edge latches. A hot TSPC counter bit flipped within 3.4 ns of a freeze and needed weak keepers,
   whose first form fought the precharge and stopped the count. In trim mode the edge pulses set the
   edge latches through their reset, so the pulses are gated by it. Bit 4 still settles 0.83 ns
   (tt) and 0.99 ns (ss_hot) after the last edge against about 0.5 ns, and in 5 of 108 freezes a
   latched phase that the counter choice excludes changed after done.

A counter on the phase in flight sits between the rails
   At the logic's sample, the counter on a phase frozen mid-transition read 0.47 to 0.79 of vdd in the
   whole-TDC conversions. The decoder never reads that counter, so the benches check only the counter
   it chooses, and a conversion without done is invalid from done alone.

Whole-TDC conversions are costly
   In a first single-threaded run at tt, five conversions of 10 ns on the whole TDC took about three
   minutes, some 35 s each, against about 10 CPU s for the first cut's. The planned sweep of 24
   conversions would then take about 14 minutes at a corner, over the plan's 10 for the whole tdc
   bench.

The whole-TDC bench could not decode
   benches/vernier_tdc.py decoded every conversion through a decoder() that it never defined, so
   convert() and its conversion check stopped once the trim had passed. It now has decoder(base), the
   model decoder with its window placed by the base or by the table.

The loop on the rebuilt TDC waits for its conversions
   The loop's logic was ported to the rebuilt TDC (vernier_decode in pll_logic, a counter clear at
   power-up and wake, band outputs, two 32-bit ring ports in pll_cosim, the lock point back at 8 steps)
   and the loop and cycles benches ran it, but both stopped in the whole-TDC trim at tt, and the
   rebuilt TDC's conversions then set a catch in 2 of 16 at tt (below). The port was reverted, so the
   loop and cycles benches run the first cut's TDC again, and it stands in the history of main. Two
   faults of the port were mended before the revert. The first form of its counter clear followed
   standby on the rising edge, half a cycle before tdc_en fell, so the counters were cleared while a
   conversion could run; the clear then started only once tdc_en was low and ended half a cycle before
   it rose. And catches at codes picked by hand counted 6 fast edges to the freeze, where the table's
   placeholder gives a window base of 3 for 84 full-code edges.

Whole-TDC trim windows
   In the whole TDC the rings start 0.55 ns (tt) to 1 ns (ss_hot) after the window's opening edge.
   While a ring runs, its hold capacitor and the replica's gate pull each other to one level, slowly
   because only the replica's current moves them, and the replica's current into the rail moves the
   ring's delay with them: at ss_hot, five runs of one window, each started from the hold level the
   last one ended at, read the slow ring from 89.1 to 92.4 ps and were still moving. vernier_tdc.py
   now fits each ring from 1.5 ns after its own first edge over the last two thirds of the window,
   and runs a window again, its hold started where the secant through the earlier runs puts the hold
   equal to the gate's running level, until the delays over the first and last two thirds agree within
   0.2 % or two runs repeat within 0.1 %. Before the first window the hold starts at half the supply,
   since the power-up solve leaves the isolated hold at leakage level (0.1 V at ss_hot). In a mismatch
   sample at tt the hold settled in three runs, and the fast ring's delay still rose 0.6 % over the
   1.5 ns after its settle point, the tail of its restart with the frozen rail 12 mV above the running
   one. At ss_hot the slow ring read 91.09 and 91.14 ps at band 1, codes 35 and 36, where the DAC's
   model expects 0.7 % apart, and the prediction repeated code 36, so a repeated prediction now moves
   one code on; the bracket starts from a fast code predicted for the best slow setting and walks up to
   four codes.

The freeze sweep read its freezes too early
   The sweep read each freeze 0.9 ns after its closing source edge, but the rings stop about 0.85 ns
   after it at tt and the counters settle up to 1 ns later, so 21 of 28 slow and 28 of 28 fast readings
   disagreed with the ring edges. Read again 1.5 ns after the close, the same waveform gave none. Each
   freeze is now read 2 ns after its close, and the next window opens 2.4 ns after it.

The rebuilt TDC seldom catches in its own conversions
   At the trimmed codes at tt (band 0, code 32 and band 2, code 28), the sweep of 16 conversions set a
   single catch latch in 2 (at 210 and -704 ps), 4 to 6 fast edges before the freeze and 419 ps after
   the catching edge, and 14 had no done by the logic's sample, so none decoded and the tdc bench gives
   no step, offset or range. The plane bench with ring-like phases catches at tt (28 of 30). A rerun of
   the first conversions with the plane's nodes saved shows why. The fast edge of row 1 passed the slow
   edge of column 2 by 6 ps at 4.037 ns, and comparator (1, 2) raised its fast-first output 387 ps
   later. By then comparator (0, 1) had decided again on row 0's next lap and fell 122 ps later, and
   row 1's freshness flag fell 14 ps after that, so catch gate (1, 1) gave a 70 ps pulse and its latch
   did not set. The comparator's held decision (380 ps at 1 ps of margin and 645 ps at 0.1 ps at tt)
   is too slow for the catch's timing, which the plan built on a decision within 250 ps. The caught
   flag also came up set from the power-up solve and fell only 293 ps after the clear, after the slow
   ring's release, which stopped the ring for 143 ps and restarted it. Open.

Faults of the whole-TDC bench itself
   Each trim rerun first took its starting hold from the same dictionary that the window then
   overwrote with the levels it ended at, so the secant saw no gap and fell back to the plain
   iteration; the starting levels are now copied before the run. The comparator walk's threshold
   line, printed with an equals sign, was read by the sign-off as a figure named threshold, so it is
   now a comment line.

Whole-TDC bench cost
   In the sign-off run of ``.ci/run`` on a clean clone the tdc bench took 2,225 CPU s at tt and 1,834
   at ss_hot (trim of 8 and 9 windows with their reruns, the comparator walk, 28 freezes and 16
   conversions of about 35 s each), against the plan's 600 s a corner, and the mismatch samples took
   1,242 to 2,059 CPU s where they finished, against 300. At ff_cold a trim window takes about three
   minutes against about 40 s at tt, with fewer time points, so the simulator rejects many steps there,
   and the bench timed out after 40 minutes in its trim. The whole CI run took 82 minutes on 8 cores,
   its loop and cycles benches starting only once the tdc bench's runs had freed their cores. The bench
   is over its line in the plan at every corner.

The ff_cold trim window spent its time in the power-up solve and at the arbiters' decisions
   A trim-mode window of the whole TDC at full code took 163 CPU s at ff_cold, against 35 s at tt and
   27 s at ss_hot. About three fifths of it went to the power-up solve. Plain Newton fails at tt and
   ff_cold, and at ff_cold ngspice's two gmin steppings then failed after some 3,300 iterations before
   source stepping found the solution, 4,008 iterations in all against 353 at tt and 86 at ss_hot. The
   failures come from the plane and tdc_control. The plane alone fails both steppings at ff_cold, and
   without it the deck needs only true gmin stepping. The solution leaves bistable nodes at their
   metastable levels: the sign latch at 0.85 V, the arbiters' output latches at 0.74 V, an arbiter core
   with both phases high at 0.70 V and the phase latches at 0.70 V. With .ic values on these and on the
   catch latches plain Newton converges at tt, but ff_cold still needs true gmin stepping and some
   1,800 iterations. The rings add little. Alone, a ring needs dynamic gmin stepping at ff_cold, some
   400 iterations, and converges under plain Newton without its phase buffers. The rest was the
   transient, 4,778 Newton iterations for 470 time points with 72 rejected, against 1,628, 329 and 4
   at tt. Every step cut at ff_cold fell on arbiters deciding, and at tt none falls between the
   sources' breakpoints. Nine free-running arbiters without the catch give 5,390 iterations and 81
   rejected points at ff_cold, and 1,628 and 1 at tt. The rings, the bias and tdc_control alone take
   6.0 iterations a point at ff_cold and 4.0 at tt, against 10.2 and 4.9 for the whole TDC.

   A trial of the trim windows with the spice3 gmin stepping (gminsteps=10), which gives up at ff_cold
   after about 200 iterations and succeeds at tt, gave the figures below for one window by hand, the
   two columns of a corner run side by side on a loaded machine. The bench does not take the option
   yet:

   ======== ========================= ============================ ============================
   corner   codes (bands and codes)   power-up iterations          CPU s
   ======== ========================= ============================ ============================
   tt       3, 63, 3, 255             353, now 304                 34.9, now 36.9
   tt       1, 32, 1, 128             361, now 304                 36.8, now 36.7
   ss_hot   3, 63, 3, 255             86, unchanged                27.2, now 32.2
   ss_hot   1, 32, 1, 128             86, unchanged                33.9, now 33.9
   ff_cold  3, 63, 3, 255             4,008, now 929               163.0, now 102.9
   ff_cold  1, 32, 1, 128             2,910, now 1,180             143.1, now 81.8
   ======== ========================= ============================ ============================

   The edges did not move at ss_hot or at ff_cold at full code, and moved by at most 0.003 ps at tt.
   At codes (1, 32, 1, 128) at ff_cold the solve now ends in another state of the plane's latches and
   the edges moved by up to 2.2 ps. With a 2 ps step the two states give edges within 0.02 ps on the
   slow ring and 0.17 ps on the fast ring, so that move is the 20 ps step's own error (below). Open in
   the plane and tdc_control: their latches have no defined power-up state, and at ff_cold the
   arbiters' decisions still cost a window about three times the transient iterations of tt.

The whole-TDC decks' 20 ps step is too coarse for the trim
   The whole-TDC decks run with a 20 ps maximum step and ngspice's default charge tolerance of 10 fC,
   about the whole charge swing of a TDC node, so the steps stay at 20 ps except where arbiters decide,
   and a ring's edge spans two or three steps. Against a 1 ps step, which lies within 0.11 ps of a
   0.5 ps step in a deck of the rings and tdc_control, a window at full code reads:

   ====== ===================== ========================== ===========================
   step   ratio error, tt       edge error at the window's  transient iterations,
          and ff_cold           end, tt and ff_cold         tt and ff_cold
   ====== ===================== ========================== ===========================
   20 ps  +0.29 and +0.59 %     33 and 48 ps               1,628 and 4,778
   10 ps  +0.049 and +0.10 %    8.4 and 13 ps              2,570 and 2,968
   5 ps   +0.014 and +0.029 %   2.1 and 3.4 ps             4,382 and 4,571
   2 ps   +0.0015 and +0.0014 % 0.26 and 0.51 ps           9,233 and 10,005
   1 ps   reference             reference                  17,233 and 17,430
   ====== ===================== ========================== ===========================

   The stage delays come out 0.9 to 1.1 % long at 20 ps, the trim holds the ratio to 0.05 % and the
   plane's DNL is taken from these edges. The error also depends on where steps are cut, so two
   power-up states of the plane moved one ff_cold window's ratio by 0.06 %. In a ``signoff sim`` of
   the tdc bench at ff_cold with the spice3 stepping, which ran 26 windows of 10 settings in its 40
   minutes and timed out in the bracket, fast codes 22, 20, 19 and 18 of band 0 read ratios of
   1.09848, 1.09846, 1.09903 and 1.09758, not in the order of the codes. Both the step's error and
   the reruns' repeatability of 0.1 % exceed the fast DAC's step of about 0.045 %. At 2 ps, the ring bench's
   own step, no time point is rejected at tt or ff_cold and Newton takes about three iterations a
   point, but a window costs 222 CPU s at tt and 183 s at ff_cold. A charge tolerance of 0.1 to
   0.001 fC, with trtol at 1 or 3, cost as much as uniform steps for the same error in the deck of the
   rings and tdc_control, and device bypass moved the edges by up to 89 ps. Open: the trim windows need
   a step of 2 ps or less, about six times the present window's cost at tt, so the bench's budget or
   its number of windows must change with it.

The plane's DNL under mismatch left out eight comparators
   Each mismatch sample walked one comparator and gave its threshold to all nine. benches/plane_walk.py
   now walks the nine arbiters of the plane in one deck, each with its own devices and drivers and its
   outputs into the catch as in spice/tdc_plane.sp, and bisects every threshold after a slow-first lap
   to 0.01 ps, one deck a step. The tdc bench takes the DNL from these nine at the corners and in the
   samples. In the ten samples at tt the nine thresholds of a sample spread over 1.26 to 3.06 ps
   (sigma 0.39 to 0.89 ps) against -0.357 ps for all nine at the corner. With the tt corner's trimmed
   window (2, 0, 2, 66) they give 0.139 to 0.232 LSB against 0.148 LSB with nine equal thresholds.
   The walk's threshold at tt is 0.22 ps above the single walk's (-0.574 ps), which loads each input
   with two idle arbiters and each output with 4 fF; the cause is not found yet.

   Several faults of the walk were met on the way. The tapers' small first stages put the arrival
   difference at zero source skew anywhere from -3.5 to +6.4 ps in sample 1, so the bracket is now
   taken about the arrival difference that a first run at zero skew reads. Every corner of a PWL
   source is a breakpoint, and eighteen PWL sources at their own skews took 520 time points a deck
   against 340 with the skews equal, so the sources are tanh steps of 16 ps (10 to 90 %). Reading and
   expanding the deck took 2 to 4 s of each run, so one ngspice session now serves every run, the
   sources' times being node voltages set by alter (104 to 126 CPU s for a sample's 11 runs, against
   131 to 166 s with a deck a run). A first form read the supply over the fast phase's rising edge and
   stopped 0.7 ns after the lap, which left all nine undecided at 0.3 ps of margin. With the nine
   comparators' edges moved 0.7 ps apart at tt, alike arbiters read thresholds up to 0.15 ps apart at
   the 10 ps step (0.04 ps at 1 ps), so a threshold holds to about 0.1 ps, not 0.01 ps.

   The offsets are rotated by the phase that rises first in the trim's last window before the DNL
   (the entry on a sample's phase spacing, below, gives why this is not always phase 1).

The trim runs on a deck of the rings
   benches/ring_trim.py trims on gro_slow and gro_fast with their phase buffers, tdc_control, the bias
   and the reference buffer, each phase loaded by the input devices of three arbiters, the catch, a
   phase latch and a counter (the cells' own devices gated by that port, drain and source on their
   rail), so the load follows the corner as the plane's does. The windows run one after another in one
   transient from one power-up solve, through ngspice's shared library: the codes change while both
   rings are frozen, the search picks the next setting while the run goes on, and the step is held to
   10 ps while a ring runs and 50 ps while both are frozen. At tt (by hand, schematic, commit dd94b95)
   it trimmed to band 1, code 13 and band 2, code 57, 89.83 and 82.32 ps, ratio +0.024 %, in 11
   windows and 1,111 CPU s. A whole-TDC window at those codes from the trim's end state read 89.72 and
   82.16 ps, ratio +0.104 %, against the trim's +0.024 %, so the two decks disagree by 0.08 % in the
   ratio, more than the trim's 0.05 %. With the trim's end state, an 8 ns window of the small deck read
   +0.086 % at a 10 ps step and +0.099 % at 1 ps (14.6 and 105 CPU s).

The freeze hold takes hundreds of nanoseconds to settle
   From power-up with the hold discharged, the hold and the replica's gate rise together while a ring
   runs, at 2 to 5 mV/ns at mid codes (the replica's current into 1.5 pF), to about 1.14 to 1.26 V at tt
   after some 150 to 400 ns, and the delays rise with them by about 6 %. Every band change moves them
   again for 100 to 200 ns. The trim's windows therefore close only once both holds move less than
   0.1 mV/ns and two six-lap spans agree within 0.003 %, and the trim costs 1,111 CPU s at tt against
   about 120. At ss_hot the trim stopped after 12 windows and 1,096 CPU s: at band 3 the fast ring's
   settled delay moved only 0.06 % over fast codes 83 to 94, and the search found no code for 82.57 ps.
   Open, in the ring cells.

Clock path
----------

The divider's first edge came 16 cycles late
   Stages 2 to 5 were held only through their precharged node while their clocks sat low in reset, so
   their outputs floated. Every stage output now has a small pull-down driven by a local reset.

The divider's later stages were slow
   Minimum-size stages took about 160 ps each, giving 835 ps from clock to fb_clk and a 1.28 ns restart
   lag. Wider output pull-ups and evaluation stacks brought that to 651 ps and 1.04 ns.

Releasing the divider's reset asynchronously made a short first period
   A release while the clock was high gave a runt first-stage pulse, stage 2 toggled twice, and the
   first divided period was 31 cycles, which read as a 4.34 GHz counting limit at ff_cold. Reset is now
   asserted at once and released through a C2MOS flop on the clock's falling edge, with stage 1 held
   high and stage 2's input held low. This adds about 0.5 ns of restart lag. A TSPC flop tried first
   for that release sagged to 0.4 V on its held-high output and never released at 5.6 GHz.

A ripple post-divider cannot be retimed
   Three ripple stages take about 340 ps at tt, more than one DCO period, so /8 would be retimed a
   cycle late. The post-divider is a toggle flop and 2-flop and 4-flop Johnson rings, every flop on
   the DCO clock. Its reset state makes all three outputs fall within 5 ps of each other at tt.

Held TSPC outputs sagged
   Held-high outputs of the post-divider sagged to about 0.93 V inside a /8 pulse. A device gated by
   the stage's internal node was added on top of the output pull-down, and the evaluation stack was
   widened. A first fix with a 0.8 µm pull-down miscounted at ss_hot, so the pull-down, evaluation
   stack and pull-up are now 1.5, 3.0 and 3.0 µm.

Output duty cycle
   TSPC outputs rose about 57 ps late, so /2 was 82 % high and clk_out 61 %, and skewed buffers then
   overshot. The output buffer is sensitive to its first stage's ratio with the mux's slow edges. The
   retuned sizes give about 296 ps high at /2 and 291 ps at clk_out.

Diode clamps in the reference buffer stopped the simulator
   The kit's diodes used as input clamps made trapezoidal integration fail at the first reference edge
   with a time step too small. Grounded-gate nfet and gate-at-vdd pfet clamps give the same load
   through their drain junctions.

The mux's pll_on flag dipped at division changes
   It was the OR of one enable falling and another rising, and dipped for about 100 ps at each change.
   It now has its own flop on the PLL request.

The post-divider's release missed the low phase at ss
   With the DCO's own clock at ss and 1.71 V the release reached the flops 232 ps after the falling
   edge that launched it, 66 ps into the next high phase, so the toggle flop gave a runt and came out
   a DCO cycle apart from the Johnson rings. d8 then fell with a rising edge of d2, not with its
   falling edge. The release slave (5/1.68 µm), the lvt stack of its NAND (6 µm) and its driver
   (16/2 µm) now bring the release 131 to 143 ps after the falling edge at ss and 1.71 V, 36 to 44 ps
   before the next rising edge, on a deck run by hand with a 0.43 V sine in place of the tank. The
   clock_path bench prints the skew of d2 and d4 from each falling edge of d8.

The settling run lost its lock margin with the new clock buffers
   The settling run fits its behavioural DCO to the transistor DCO, and the new buffers' larger input
   moved the DCO's range by about 0.05 % (2.8719 to 3.6952 GHz at tt against 2.873 to 3.697). The run
   then took another path, and its lock count restarted at cycle 48, where the TDC read 124 steps
   against 16. After cycle 47 the slow ring had frozen with its node a at the first phase buffer's
   threshold. sq0 rose to about 1 V over the next 5 ns and stayed there until the restart, and the lap
   counter took three laps too many (1,306 to 1,315 against 1,311). The lock flag rose only at cycle 82
   of 89, which left 8 lock cycles against 48 before (loop bench, ``signoff sim`` at 868fa2c, tt, its
   deck rerun to 0.49 µs with the ring phases probed). A hand deck of the slow ring at code 48 and its
   lap counter, frozen at 10 ps steps over most of a lap and down to 0.1 fs at the rising crossing,
   finds the fault within about 1.5 ps of that crossing, where q0 stays between 0.2 and 0.8 of vdd for
   up to 4.6 ns and the counter toggles seven times for four rising edges.

   Tried: the tank's wire capacitors C4 and C5 trimmed from 40 to 36 fF, to move the range back, gave
   24 lock cycles (``signoff sim`` at tt, not landed). A keeper (0.42/0.42 µm at L 1 µm) from each
   phase back to its first buffer stage cut the mid-rail time in the hand deck to 0.42 ns, but it
   delayed the phases by 25 to 35 ps, and the loop bench's TDC check at 300 ps then failed, with
   conversions of 5, 3 and 2 laps and the third one invalid (``signoff sim`` at tt, reverted).

   Each phase buffer now has a keeper of 0.42 µm devices in series with switches on en and en_b, so it
   acts only while the ring is frozen and the running buffers are as before. In the hand deck, swept in
   the same way (the falling crossing was not searched finely), q0 then stays between 0.2 and 0.8 of
   vdd for 0.18 ns at most, and every edge is counted once, except within a few fs of the threshold
   crossing, where it comes late but clean. Two bench faults showed up with it. The keepers' latches
   left the settling deck without an operating point, and ngspice sat in its transient operating point
   for over 40 minutes, so that deck now sets the rings' power-up state as the TDC bench's decks do.
   The trim's secant took two fast codes that stepped the wrong way across a DAC carry and ran to code
   255, so it now pairs the closest try with the nearest one on the trend of all tries. With the
   keepers the settling run had no lap miscount, but a conversion at cycle 30 caught late and its done
   flag sat at 0.78 of vdd at the logic's sample. That restarted the count, and the flag rose at cycle
   65, 25 cycles before the end of the 0.9 µs run. The flag needs 32 conversions in the window and the
   row counts 32 more, so the run now lasts 1.2 µs (119 conversions), which leaves room for one lost
   conversion. It held 55 lock cycles (loop bench, ``signoff sim`` at d75effd, tt, 1,795.8 CPU s), and
   the ten transistor cycles gave 10 of 10 (``signoff sim`` at 68f907a, tt, 1,462.8 CPU s). The late
   catch is not mended.

The mux's enables changed after the low time of d2 at ss_hot
   Once d8 fell with d2, the glitch bench at ss_hot gave 40.5 %, a first /2 pulse of 133 ps after the
   handover. The enables changed 487 ps after d8 fell, because the inverter on d8 (0.84/1.68 µm) drove
   every flop's clock in 172 ps and the enables' slave and output gates were minimum size, while d2 at
   the output gate rose again 449 ps after d8 fell. A 3/6 µm inverter on d8 and 1/2 and 2/4 µm slave
   and output gates in the four final flops move the change to 284 ps at ss_hot, 223 at tt and 172 at
   ff_cold, inside windows of 57 to 441, 50 to 404 and 40 to 367 ps (handover deck of the glitch bench
   by hand).

A change between /4 and /8 passes /2 for one d8 period
   The multiplexer samples div0 and div1 in two separate flops (B0 and B1) on the falling edge of d8
   and decodes the enables from their outputs. A change between /4 and /8 moves both bits in one write
   of the register port. When they move shortly before a falling edge of d8, one flop can take the new
   bit and the other the old one, so the code reads 00 for one d8 period and the /2 enable is chosen,
   which fails the 45 % row at ss_hot. The glitch bench changes only from /2 to /8, which moves one
   bit, so it does not see this. Not mended yet.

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
   ten-cycle run costs about 47 CPU minutes at tt without KLU. With KLU the cycles bench took 36 CPU
   minutes at tt, fits and check included.

The settling run with the transistor TDC is slow
   A time point of the TDC with its reference buffers costs about 36 ms at tt with KLU, mostly in device
   evaluation (the lap counters alone hold about 380 of its 1,100 MOSFETs). With the step held to
   20 ps for d_cosim, 1.0 µs of settling run needs some 50,000 idle points and about 700 points for
   each conversion while the rings run, and the loop bench reached its 40-minute limit after 34 CPU
   minutes of settling. The step is now held to 50 ps, since d_cosim lost no edges at 100 ps.
   ngspice's device bypass cut the cost by a third in a short run but stopped the rings from starting,
   so it is not used.

The loop settled past the lock point that the TDC check predicts
   The loop bench centred its lock window on the interval at which the TDC reads the target, taken from
   four conversions at 119 ps in the tdc bench's deck, which read 3.0 steps under the interval at tt.
   In the settling run the loop held its lock flag from cycle 42 but settled 12.7 to 12.9 steps behind
   the reference, so only the last 21 cycles fell inside the window. A hand run of the same settling
   deck that also kept the TDC's outputs, decoded at the logic's sample, showed that the loop held its
   own reading at the target (8 steps) from about cycle 30 on, with the reference 12.8 to 13.3 steps
   ahead: in the loop the TDC read 5.1 steps under the interval (mean over the locked cycles), while
   single conversions in the tdc bench's deck read 2.8 to 4.3 steps under it between 140 and 212 ps.
   The check's deck differed from the loop's. Its fb_clk came through a reference buffer with a 126 ps
   edge, where the behavioural divider gave an edge of about 25 ps, and it had none of the loop decks'
   20 fF clock wires. Three conversions with a 25 ps fb_clk edge read 0.7 steps lower than with the
   buffer, since the TDC's input stage sees a slow edge late. Fixes: the behavioural divider's edge is
   fitted to the transistor divider's (its bench now carries the 20 fF wire), the tdc decks carry the
   loop decks' wires, the loop bench's check drives fb_clk as the behavioural divider does, and the
   loop bench takes the lock point from the run itself: it decodes the transistor TDC's outputs at
   every sample, as the logic does, and centres the window where the loop's own TDC reads the target
   while the lock flag is up. The check's offset and the run's are both printed. The TDC's offset, a
   static phase offset of the loop, stays on the TDC rows. With the fitted divider edge the loop no
   longer locks in the run; the entry on the phase edges in the TDC section gives why.

The loop crossed the span where readings alternate
   Runs of the loop bench at tt (``signoff sim``) after the low-bit decoder and the target moved from
   8 steps: with the target at 14 steps and the run started 6 steps below its lock point, 19 lock
   cycles. Between about 15 and 19 steps of interval the conversions alternated between two
   coincidences (done 1.8 to 1.9 ns or 2.9 to 3.4 ns after the earlier edge) and readings swung by 4
   to 7 steps about the interval's; one such pair at 19.0 steps, on the way in, restarted the lock
   count at cycle 36. Started 4 steps above instead, the loop settled to 18.7 steps, inside that span,
   and its lock flag never rose. With the target at 15 steps it gave 21 cycles started 4 below and 24
   started 4 above: both runs held 20.5 to 21.1 steps, but a lap count read wrong (a bit between the
   rails, or a count that moved at the sample) gave pairs of readings 70 to 150 steps wrong, at cycles
   32, and 6 and 30, and restarted the count. With the target at 16 steps, started 4 above, the loop
   held 21.2 to 21.8 steps over its lock cycles and gave 48 of them; 3 of 89 conversions did not decode
   and none read wrong. The target is 16 steps and the run starts above it. The wrong lap counts are
   the TDC's late phase edges (the entry on the frozen node in the TDC section), which a run at 15
   steps met twice in 89 cycles; nothing here removes them.

The cycles bench needs a clear error to judge a correction
   With the target at 14 steps and the start 6 steps below its lock point, the cycles bench gave 10
   right cycles of 10 at tt. With 15 steps its check there (194 ps, fb_clk through a reference buffer)
   read a lap bit at 0.70 of vdd and stopped the bench.
   Started 2 steps above instead, with the target at 15 steps, the measured error was only 0.85 to
   1.28 steps, and the fine word's sign followed the TDC's quantisation: 3 right cycles of 10. The
   bench starts 4 steps above its lock point, as it did before the target moved. With the target at
   16 steps, starts 4, 5 and 6 steps above gave 9 right cycles of 10 each (1,870, 1,844 and 1,868
   CPU s): in cycle 1 the fine word rose 1.18 units whatever the error (+2.8 to +4.9 steps), so that
   first change does not come from a reading, and with the start below the lock point it had happened
   to oppose the error. Fixed: each cycle is now judged against the fine lines' rest level (the
   preset word plus the always-on unit, the dither's mean included), after one warm-up conversion
   that is printed apart. Ten right cycles of ten at tt, 1,895 CPU s.

The behavioural divider's edge was five times too sharp
   The DCO model drove fb_clk with a 30 ps edge, while the transistor divider's output rises in
   110 to 120 ps. The edge is part of the TDC's offset, so the model's edge is now the transistor
   divider's 10-90 % rise, measured in the divider bench's counting run.

The divider restart lags more than planned
   The divider bench gives 1.43 to 1.66 ns from the release on a reference edge to the first divided
   edge, above the plan's 0.7 to 1.35 ns. The loop-close walk absorbs it, but the relock budget must
   be recomputed with it.

Ring trim on the rings' deck
----------------------------

The whole-TDC check read the rings' restart, not the load
   At tt (commit 2b1577b) the whole-TDC check read the ratio 0.21 % above the trim's at the trimmed
   codes, and the tdc bench failed at its check. The small deck's load cells held only the devices
   whose gate is the port at the cell's top level. The arbiter reaches s and f through instances (its
   nand latch, clocked stages and keeper head), so every phase lacked the nand inputs of its three
   arbiters, and every fast phase also their six clocked nfets. The load cells now descend into instances, and a
   terminal on a logic node goes to an ideal inverted copy of the port, so that the gate-drain charge
   counts twice. This moved the ratio by less than 0.01 %, because the loads sit on the phase buffers'
   outputs and not on the ring nodes. The disagreement came from the check's window instead. From one
   start state (the trim's end state at codes 1, 13, 2, 57, by hand under signoff's tt environment,
   schematic, commit 991e8f5, the top-level loads being those of 2b1577b) both decks give the same
   restart transient. The ratio reads 0.25 to 0.35 % high over the
   first six laps, falls below 0.05 % after about 20 ns and settles near 0.025 %, while the fast ring's
   hold dips 7 mV at the restart and then settles 5 mV above its frozen level over some 15 ns. The 6 ns check window saw only the start of
   it, and the trim's own figure is a settled one.

   ==================  ===========================  ======  ======  ==========
   Window              Deck                         Slow    Fast    Ratio
                                                    (ps)    (ps)    error (%)
   ==================  ===========================  ======  ======  ==========
   6 ns, last 2/3      whole TDC                    89.757  82.101  +0.214
   6 ns, last 2/3      rings, top-level loads       89.822  82.197  +0.170
   6 ns, last 2/3      rings, loads in instances    89.822  82.192  +0.176
   30 ns, last span    whole TDC                    89.847  82.337  +0.028
   30 ns, last span    rings, top-level loads       89.842  82.336  +0.023
   30 ns, last span    rings, loads in instances    89.839  82.332  +0.025
   ==================  ===========================  ======  ======  ==========

   The check now runs a 30 ns window and compares its last six-lap span with the trim's settled
   window, within the trim's 0.05 % in the ratio and 1 % in each delay. It prints the first span's
   ratio error apart (check_restart_ratio_error_pct). The tdc bench's check, on the schematic, gave
   the figures below (ratio errors and differences in %, the last column in CPU s).

   =======  =================  =============  ======  ======  ======  ======  ======  =======  =====
   Corner   Run                Codes          Trim    Whole   Ratio   Slow    Fast    Restart  Check
                                                      TDC     apart   apart   apart
   =======  =================  =============  ======  ======  ======  ======  ======  =======  =====
   tt       deb9148, signoff   1, 13, 2, 56   -0.014  -0.019  -0.005  -0.001  +0.004  +0.185   101
   ss_hot   8184ded, signoff   1, 37, 3, 145  -0.009  -0.018  -0.009  +0.002  +0.011  +0.090   86
   ff_cold  8184ded, signoff   0, 10, 0, 76   +0.029  +0.021  -0.007  -0.019  -0.011  +0.154   162
   =======  =================  =============  ======  ======  ======  ======  ======  =======  =====

   A conversion runs the rings for a few laps after a freeze, so it sees the restart ratio and not the
   trimmed one. Open, in the freeze hold.

The trim's step against a 1 ps step
   ``make ring-step`` (commit 8ca8188) trims on the rings' deck and then runs 8 ns windows at the
   trimmed codes from the trim's end state with the 10 ps step and with a 1 ps step. The ratio at
   10 ps lay -0.014 % (tt), -0.019 % (ss_hot) and -0.005 % (ff_cold) from the one at 1 ps, and each
   ring's delay 0.05 to 0.10 % long, so the 10 ps step holds the ratio within the trim's 0.05 %. Both
   windows read the ratio 0.09 to 0.12 % above the trim's settled figure, the restart of the entry
   above.

Settled windows at one code do not repeat
   A trim window closes once two six-lap spans agree within 0.003 % and both holds move less than
   0.1 mV/ns, but the delays still depend on the code before. At tt, fast code 56 (band 2) read the
   ratio -0.099 % after code 55 and -0.023 % after code 59, and code 57 read +0.097 % in the first
   settled window after the full-code window, and +0.036 % and +0.006 % after its neighbours. One fast code moves the ratio about 0.07 %, so
   the bracket can land on either side by history. The trim keeps its tolerance and ends with a window
   at the chosen codes, and the whole TDC starts from that window's state.

The search lost its bracket at ss_hot
   At ss_hot (``signoff sim``, commit 991e8f5) the slow ring moves about 0.6 % a code, and its settled delay at code 38 read
   0.6 % short, so the settled rounds moved the slow code to 37 in their last round. The round ended
   with a bracket measured at code 38, the chosen codes (1, 37, 3, 173) had never run, and the search
   stopped with a KeyError after 13 windows and 337 CPU s. Before that the bracket walked the fast
   code one step a window, 178 down to 173, each window 23 to 66 ns long. Fixes: a move of the slow
   code (two at most) takes no bracket round, a prediction that repeats the code moves it one code
   towards the target, and a bracket whose two codes lie on one side moves on the pair's own slope, up
   to 12 codes. By hand under signoff's ss_hot environment (commit 2a11051) the trim then ended at
   1, 37, 3, 146 with -0.022 % in 20 windows and 477 CPU s. The fast ring's delay followed its code
   there (about 0.06 % a code), so the earlier stop at codes 83 to 94 was not met again.

The trim's cost
   Most of the trim's time went into the travel of the holds. At tt the full-code window leaves them
   330 and 150 mV below their levels at the trimmed codes, and the windows after it need 120 to 220 ns
   each to settle again. The full-code window now runs in a deck of its own from power-up, and the
   search's deck starts at the codes and frozen holds where the last trim at the corner ended
   (CORNER_START and CORNER_RAILS in benches/ring_trim.py). A coarse window there is followed directly by the settled
   windows when it reads within 3 % of both targets, and otherwise the search runs as before. A start
   that begins far from a corner's codes, as in a mismatch sample that needs another band, costs one
   travel of the holds, as before.

   ========  ==========================  =======  ===============  ========
   Corner    Run                         Windows  Codes            CPU s
   ========  ==========================  =======  ===============  ========
   tt        signoff sim, 2b1577b        11       1, 13, 2, 57     266
   tt        tdc bench, deb9148          5        1, 13, 2, 56     59
   ss_hot    by hand, 2a11051            20       1, 37, 3, 146    477
   ss_hot    tdc bench, 8184ded          5        1, 37, 3, 145    62
   ff_cold   by hand, a90dbfd            7        0, 10, 0, 75     159
   ff_cold   signoff sim, deb9148        6        0, 10, 0, 76     75
   ff_cold   tdc bench, 8184ded          6        0, 10, 0, 76     103
   ========  ==========================  =======  ===============  ========

   All runs are of the schematic. The trims in the tdc bench read the ratio -0.014 % (tt), -0.009 %
   (ss_hot) and +0.029 % (ff_cold). The same six windows at ff_cold took 75 and 103 CPU s in two runs,
   so the machine's load moves these figures by a third.

TDC bench at the corners
------------------------

The bench printed no figure at ss_hot
   At 2b1577b the trim's search at ss_hot moved the slow code from 38 to 37 in its last settled round,
   after the fast ring at band 3 had read ratios of 1.0967 to 1.1010 over fast codes 173 to 178. The
   codes it then chose, (1, 37, 3, 173), had never been run, so the search stopped on a missing window.
   The bench did not catch that error, and no stage after the trim ran. The search now runs the chosen
   codes in that case. At ss_hot they read the ratio 1.318 % off, so the trim fails there but hands its
   codes on. A trim that stops with no codes at all hands on the codes of its best window (settled
   first, then the slow ring within its 1 %, then the least ratio error) with that window's rails and
   holds, the bench prints trim_best_window, and it fails.

A failed nine-comparator walk took the single comparator's figures with it
   At ss_hot the nine-comparator walk stops after its first run, because the held decision of the
   slow-first lap reaches 0.9 of vdd only 0.89 ns into the deck, after the walk reads it at 0.85 ns,
   which is the slow held output at ss_hot that the design review records. The two walks were one
   stage, so the single comparator's thresholds, held-output times and aperture were lost as well.
   Each walk is now a stage of its own and is named when it fails. The nine-comparator walk at ss_hot
   is open, so the plane's DNL has no figure there.

The freeze sweep at ss_hot never ran the rings
   Each edge of a freeze window was a 0.2 ns reference pulse, which reaches ref_clk about 150 ps
   wide at ss_hot, and trim fell 0.2 ns after the opening source edge, while the reference buffer
   delays ref_clk by 170 ps at ff_cold, 199 ps at tt and 237 ps at ss_hot. At ss_hot the trim latch
   never set, no window opened, and the sweep read no misread of 56 from rings that gave no edge at
   all. The one-run deck's window at ss_hot, opened the same way, gave no edge either, while the
   separate window deck with trim held high and a 6 ns pulse had run. A trial at ss_hot showed the
   latch still not set with trim falling at 0.46 ns, and set with 0.3 ns pulses. Each window edge is
   now a 0.3 ns pulse, trim falls 0.46 ns after the opening source edge, midway to the buffered
   closing edge, and a window in which either ring gives no edge is counted apart
   (freeze_windows_idle) and fails the sweep. Read again that way, the sweeps of the separate decks
   give 28 idle windows at ss_hot and none at tt and ff_cold, whose misreads stay as they were.

Too few decoded conversions passed the bench
   With fewer than eight decoded conversions the transfer fit printed nothing and the bench still
   passed, so tdc_step and tdc_range failed only for want of a figure. The fit now fails the bench.

A narrower bracket for the comparator's thresholds cost more runs
   A bracket of ±1.25 ps was tried in place of ±5 ps to save two runs a threshold. The bracket is in
   source skew, and at tt the skew at the threshold lies 2.3 to 2.8 ps from zero, so both bisections
   widened to ±20 ps and took 39 runs instead of 32. The bracket is ±5 ps again.

Where the tdc bench's time goes
   Runs of ``signoff sim`` of the tdc bench (schematic, CPU s). The comparator column holds the single
   walk and the nine-comparator walk, whose own part is in parentheses.

   ======= ======= ====== ====== ============= ====== =========== =====
   corner  commit  trim   window comparators   freeze conversions total
   ======= ======= ====== ====== ============= ====== =========== =====
   tt      2b1577b 247.3  25.3   240.9 (26.7)  159.7  239.7       912.9
   tt      958437e 276.9  29.6   237.9 (32.7)  211.7  251.6       1,008.0
   tt      483c76e 258.9  37.4   257.1 (32.0)  190.1  266.9       1,010.6
   ss_hot  7430d0d 308.9  27.3   216.3         99.7   252.9       905.1
   ss_hot  483c76e 323.7  33.1   209.2         166.8  281.5       1,014.5
   ff_cold 8d6ab82 357.6  51.9   205.1 (31.7)  195.9  317.9       1,128.7
   ff_cold 958437e 393.0  67.3   238.5 (42.5)  182.8  282.5       1,164.5
   ======= ======= ====== ====== ============= ====== =========== =====

   The comparator figures at 2b1577b and 7430d0d are the totals less the printed stages, since those
   commits did not print them yet. The rings ran in no freeze window at ss_hot before 483c76e (the entry
   above), so only the last ss_hot row holds the freeze sweep's real cost there. Other benches shared
   the machine (a load of about 7.5 on 8 threads), and identical work moved by 10 to 16 % between
   runs: the trim at tt, the same eleven windows both times, took 247 and 277 s. Time points and
   solves are the steadier measure. Each whole-TDC deck paid for its own reading and power-up solve.
   The window's deck alone, to its operating point, took 844 Newton iterations and 28 s of analysis
   at ff_cold, with about 5 s of reading, against 81 iterations and 1.9 s at tt.

   The window, the freeze sweep and the conversions now run in one transient from one power-up solve,
   as the logic runs them: the trim-mode windows first, then conversion mode, with the counters cleared
   while the rings are frozen 1 ns before the first conversion. A falling clock edge starts no ring,
   so it now takes the frozen step. At tt the conversions went from 9,733 time points to 8,754 with the
   falling edges alone, and the three stages from 17,051 points in three decks to 15,961 in one. The
   window, the freeze sweep and the conversions at ff_cold took 532.6 s against 565.7 s in three decks,
   while the trim in the same run took 10 % longer than before.

   Both changes move the conversions far from the lock point. With the falling edges at the frozen
   step (1883cf1), the readings of the lock window at tt did not change, but those at 0.7 to 1.2 ns
   moved by one to three steps and the fitted step from 15.41 to 15.20 ps, so a reading far out
   carries that much of how the frozen intervals are integrated. Following the freeze sweep instead
   of a power-up (958437e), the conversion at +1.2 ns at tt ended after the logic's sample (4.79 ns
   after its earlier edge in the separate deck, against a 5 ns sample), so 13 of 15 decoded. The step
   read 15.11 ps and the range 1.046 ns, against 0.271 ns when a reading at 0.35 ns lay 3.26 steps
   from the fit.

The tdc bench's misses at the corners
   The whole TDC's window reads the ring ratio 0.20 % above the trim deck's at tt and 0.13 % above it
   at ff_cold, against 0.05 %, so the bench fails there in its check. At ss_hot the two agree within
   0.005 %, but the fast ring at band 3 moves by only 0.018 % of the ratio a code over its bracket,
   and the trim ends 1.318 % off. The plane's DNL from the trim's window and the nine thresholds is
   0.584 LSB at tt and 0.801 LSB at ff_cold, against 0.5. With its windows running, the freeze sweep
   at ss_hot misreads 3 of 28 freezes on the slow ring and 4 on the fast one. At ss_hot 9 of 15
   conversions decode and the range is 0.242 ns, and at ff_cold the conversions read up to 37 steps
   from the fit with one wrong sign, so no range is met there. These are open.

The rings' restart after a freeze, and a sweep that does not walk round the lap
   The gro bench (``signoff sim`` of benches/vernier.toml at commit 0a04129, schematic, 0.25 pF
   freeze hold) restarted each ring 27 times at its own trimmed codes and at full code. Every restart
   missed the 0.5 % of its first lap, at every corner:

   ======== ===================== ===================== ================= =================
   corner   slow, trimmed: first  fast, trimmed: first  rails running and rails running and
            lap on nodes, phases  lap on nodes, phases  frozen, slow (mV) frozen, fast (mV)
   ======== ===================== ===================== ================= =================
   tt       +3.2 %, +2.5 %        +6.0 %, +8.2 %        364 and 361       324 and 319
   ss_hot   -48.7 %, +11.7 %      +7.2 %, +7.1 %        171 and 44        125 and 36
   ff_cold  +5.0 %, +3.3 %        +4.8 %, +4.4 %        515 and 517       481 and 485
   ======== ===================== ===================== ================= =================

   At ss_hot the starved rails still fall while the rings are frozen, at the trimmed codes as at full
   code (49 against 21 mV slow, 101 against 32 mV fast). The sweep is meant to place a freeze every
   twenty-seventh of a lap by running each ring 3 1/27 laps between freezes, but each first lap runs
   long by about as much as that twenty-seventh, so the freeze points crowd into part of the lap: the
   largest gap between them was 454 ps of a 536 ps lap on the slow ring at tt and 229 ps of 490 ps on
   the fast ring, against 20 ps. The sweep must place its freezes from the ring's own edges. Both are
   open (``gro_restart``). The bench took 427 to 438 CPU s a corner.

The freeze sweep placed its freezes from a guessed lap
   The sweep ran each ring 3 1/27 laps between freezes, so every long first lap moved the next freeze
   point and the points crowded (above). Each freeze is now placed from the ring's own edges: an arming
   window waits for node a to be low and then to rise, and the enable falls a set delay after that
   rise and comes back 8 ns later. The delays step by at most 17.5 ps over 1.08 of the lap estimate,
   so a lap a few % longer than the estimate is still covered, and every restart runs 2.2 laps before
   the next arming window, which leaves two rises of every node for the first lap. The detector is
   behavioural (latches and a 1 V/ns ramp on B-sources in the deck), and its delay from the edge is the
   same at every point. The bench takes the freeze and restart times from the enable's own crossings
   and fails if an arming window did not freeze its ring exactly once. The first form paired the last
   window's freeze with the first sweep run's restart, which read shifts of 36 % of a lap at one point.
   With the latches' time constant at 2 ps the deck at ss_hot stopped at 78 ns on a time step too
   small at the replica node su, where the sweep's delay source stepped (commit 9cd40d2), so the
   latches now settle with 5 ps, which moves every freeze by the same few picoseconds. At one point in
   each of a few settings a ring node parks within millivolts of half supply through the freeze and
   crosses it again at the restart, which the bench counts as an edge, so its first lap reads about
   -50 % (the fast ring at tt below). That figure says where the node stopped, not how late it was.

Freeze sweep at three corners
   ``signoff sim benches/vernier.toml gro`` at commit 509c1b5, schematic, the rings' first node and
   phase edges after each restart against their own time, in % of a lap, at the trimmed codes:

   ======= =========== ============= ============== ============= ============== =====
   corner  largest gap slow, node    slow, phase    fast, node    fast, phase    CPU s
   ======= =========== ============= ============== ============= ============== =====
   tt      18.8 ps     -2.2 to +4.8  -5.0 to +6.1   -0.5 to +4.9  -3.1 to +7.0   503
   ss_hot  18.9 ps     -9.5 to +14.0 -13.6 to +15.7 -7.2 to +14.0 -11.0 to +15.5 517
   ff_cold 19.0 ps     -0.3 to +7.0  -0.6 to +9.0   +1.0 to +6.8  -13.2 to +8.7  496
   ======= =========== ============= ============== ============= ============== =====

   The gaps include full code. Every restart at the trimmed codes misses 0.5 % at every corner. At
   tt one fast point read -46.4 % on the node, a node parked at half supply, and is left out of the
   table's range. At ss_hot the rails still fall while the rings are frozen (171 and 125 mV running,
   44 and 36 mV frozen at the trimmed codes), and the rail before a restart moves from 127 mV below to
   53 mV above its running level over the sweep, which sets most of the spread there. Before the latch
   change the same sweep at tt and ff_cold (commit 9cd40d2) gave largest gaps of 18.0 to 19.3 ps for
   445 and 472 CPU s.

Where the restart error comes from
   benches/ring_freeze.py freezes the slow ring alone (band 1, code 13, 538.7 ps lap at tt, rails and
   hold from the trim's table) for 8 ns at 6 or 12 points across a third of a lap, where the ring's
   state repeats with its nodes rotated, and compares every edge after the restart with the same edge
   of an unfrozen run. Parts of the freeze are made ideal in turn: the ring nodes tied to an ideal copy
   of themselves while frozen (clamp), the stages' header and foot nodes likewise (inner), and the
   starved rail held by a source at its running level (rail). The spread over the points is what
   matters, since a shift that is the same at every point is an offset. At tt (commit c460973):

   =================== ================== ==================== ============
   freeze              first edge (ps)    seventh edge (ps)    rail lift at
                                                               restart (mV)
   =================== ================== ==================== ============
   as drawn            -10.5 to +8.4      -14.0 to +7.0        15 to 29
   rail ideal          -9.9 to +3.9       -7.1 to +2.2         0
   nodes held          +26.4 to +31.4     +11.3 to +24.6       3 to 28
   nodes held, rail    +22.0 to +32.6     +22.1 to +32.8       0
   nodes and inner     +5.8 to +14.2      -8.5 to +8.6         4 to 20
   held
   all held, rail      +7.8 to +13.6      +7.9 to +13.8        0
   =================== ================== ==================== ============

   As drawn the nodes' first edges spread over 18.9 ps (3.5 % of the lap) and the seventh over 21 ps.
   Node movement while frozen (the charge sharing with the header and foot nodes, and the slow drift
   after it) is the largest part of the first edge: holding every node of the stages cuts its spread
   to 8.4 ps. The rail's lift at the restart, which follows the freeze point, spreads the later edges:
   with the rail ideal the seventh edge spreads over 9.3 ps against 21 ps, and with every ring node
   held and a real rail it still spreads over 17 ps. With all of it ideal, 5.8 ps of spread and a
   +11 ps offset remain, from the enables' own charge at the restart. The phase buffers add little at
   most points (phase and node within 4 ps) but lose an edge in flight at one point in twelve: at
   119.7 ps the phase's first edge came 37.0 ps early against 10.5 ps on the node, because an ungated
   buffer finishes an edge that was already in its stages when the ring froze. In the gro bench at tt
   (commit 9cd40d2) the trimmed rings' first node edges after a restart lay -2.2 to +4.8 % (slow) and
   -0.6 to +4.8 % (fast) of a lap from their own time, and the fast ring's phase lost such
   an edge at one point (-10.6 % against +2.0 % on its node). A single point like that carries most of
   the phase error's rms over the lap.

Stage and buffer trials for the restart
   No trial below cut the spread at no cost in speed, so the stage and the buffers are as drawn. All
   were throwaway stages in benches/ring_freeze.py at the same code at tt. As drawn the lap is
   538.7 ps, and the first edges spread over 3.5 % and the seventh over 3.9 % of the lap.

   ================================== ========= ============ =============
   stage                              lap (ps)  first edge   seventh edge
                                                spread       spread
   ================================== ========= ============ =============
   no dummies                         540.6     4.7 %        4.0 %
   enables and dummies half size      634.3     1.8 %        3.0 %
   header beside the node (4 µm)      837.1     2.9 %        4.0 %
   header beside the node (2 µm), no  670.9     3.3 %        2.4 %
   header dummy
   foot beside the node               782.7     5.4 %        5.3 %
   first buffer stage gated beside    532.8     7.7 %        4.9 %
   its output (enables 4.8/1.68 µm)
   ================================== ========= ============ =============

   An enable beside the node stops the node but leaves an inner node that charges to the other rail
   while frozen and shares with the node at the restart, and the starved edge must also move that
   inner node's charge, which costs 24 to 55 % in speed at one code. Half-size enables cut the first
   edge's spread by half but run 18 % slower, beyond the 8 % by which the slow ring's full code at
   ss_hot clears 80 ps. The gated first buffer stage held its own edge, but its second and third
   stages still settled while frozen and its restart took the enable's delay, so every phase's first
   edge came 15 to 26 ps early or late. Open: the spread must fall by about seven times to reach 0.5 %.

Stage trials on both rings with the copies
   The trials above were repeated on both rings with the rings' copies holding the rail through the
   freeze (commit 429aae6, netlists from ``make all``). They are short-deck trials on the schematic,
   from a scratch deck on the method of benches/ring_freeze.py that was not kept. Each ring ran alone
   with its copy and the bias at the trim's codes at tt (slow band 1, code 13, fast band 2, code 56),
   was frozen for 8 ns at 12 points a sixth of a stage apart across a third of a lap, and every node
   edge after the restart was compared with the same edge of an unfrozen run. The variant stage took
   the place of gro_stage in the ring and in its copy, and the capacitors were ideal. A spread is the
   largest less the smallest error over the 12 points, in ps and in % of the ring's own lap. The
   full-code stage delay at ss_hot is read over the last 5 ns of an unfrozen 11 ns run.

   ============================ ============ =========== =========== =========== =========== ===========
   stage (W in µm)              laps at tt   slow, first slow,       fast, first fast,       full code
                                slow, fast   edge        seventh     edge        seventh     at ss_hot,
                                (ps)                     edge                    edge        slow, fast
                                                                                             (ps)
   ============================ ============ =========== =========== =========== =========== ===========
   as drawn                     537.7, 491.4 18.2, 3.4 % 26.7, 5.0 % 16.1, 3.3 % 23.2, 4.7 % 73.5, 78.2
   as drawn, rail ideal         537.4, 491.5 15.0, 2.8 % 11.2, 2.1 % 12.5, 2.5 % 11.2, 2.3 %
   foot 1.5, its dummy 0.75     571.1, 524.3 20.6, 3.6 % 19.5, 3.4 % 19.4, 3.7 % 20.8, 4.0 % 83.2, 86.2
   foot 2, its dummy 1          554.4, 507.9 20.0, 3.6 % 22.3, 4.0 % 16.6, 3.3 % 16.3, 3.2 % 78.3, 82.1
   header 3, input pfet 4,      594.2, 543.4 27.6, 4.6 % 24.5, 4.1 % 16.8, 3.1 % 12.2, 2.2 % 81.5, 87.0
   header dummy 1.5
   dummies full size (4, 3)     535.7, 489.3 22.2, 4.1 % 29.3, 5.5 % 19.3, 3.9 % 22.8, 4.7 % 72.8, 77.7
   no header dummy              539.3, 493.2 19.8, 3.7 % 25.9, 4.8 % 17.2, 3.5 % 22.3, 4.5 % 74.1, 78.7
   2 fF from head to vss        536.3, 490.0 23.7, 4.4 % 31.6, 5.9 % 21.4, 4.4 % 26.7, 5.5 % 73.0, 77.9
   2 fF from foot to vss        537.4, 491.2 15.8, 2.9 % 24.7, 4.6 % 13.5, 2.8 % 21.0, 4.3 % 73.4, 78.2
   5 fF from foot to vss        536.9, 490.8 9.1, 1.7 %  20.4, 3.8 % 7.3, 1.5 %  15.8, 3.2 % 73.3, 78.1
   10 fF from foot to vss       536.1, 490.1 9.5, 1.8 %  12.2, 2.3 % 21.2, 4.3 % 9.2, 1.9 %  73.1, 77.9
   20 fF from foot to vss       534.3, 488.6 31.0, 5.8 % 13.7, 2.6 % 27.7, 5.7 % 19.8, 4.0 % 72.6, 77.4
   5 fF from foot, rail ideal   536.7, 490.8 8.8, 1.6 %  8.3, 1.5 %  7.8, 1.6 %  9.1, 1.9 %
   ============================ ============ =========== =========== =========== =========== ===========

   As drawn the fast ring's seventh edge came up to 13.4 ps late after a freeze half a stage past a
   node's rise, while the next node's starved fall was in flight, and up to 9.8 ps early half a stage
   past a fall (7.7 ps rms over the points). That difference of 23 ps is near the 25 to 30 ps by
   which the settling run's fast ring lost more past a rise than past a fall. With the rail held by
   an ideal source at its running level the seventh edge spreads over 11.2 ps on both rings against
   26.7 and 23.2 ps, so even with the copies the rail's answer to the restart makes more than half of
   the later edges' spread.

   A capacitor from the foot node to vss was the only change that cut the spread at no cost in speed.
   With 5 fF in every stage the first edge's spread fell by half on both rings (18.2 to 9.1 ps slow,
   16.1 to 7.3 ps fast), but the seventh edge's fell only from 26.7 to 20.4 ps and from 23.2 to 15.8
   ps, and with the rail also ideal 8.3 and 9.1 ps remained. With 10 fF the seventh edge's spread fell
   to 12.2 ps (2.3 %) on the slow ring and 9.2 ps (1.9 %) on the fast one, 3.7 and 2.5 ps rms over the
   points against 9.2 and 7.7 ps as drawn, and the slow ring's first edge to 9.5 ps. The fast ring's
   first edge read 21.2 ps, all of it from one point (-32.3 ps, against -20.1 to -11.1 ps at the other
   eleven), where one node sat at 0.895 V at the restart, 5 mV under mid-rail, so that its first
   crossing says where it stopped. Its next edge read -10.8 ps, and without that point the spread is
   9.0 ps (1.8 %). 20 fF went past the best again (first edges 31.0 and 27.7 ps). None of them slowed
   a ring, and 10 fF gives 73.1 ps at full code at ss_hot. Every edge moves about 10 ps earlier with
   10 fF, the same at every point, so an offset. The foot 2 µm variant (dummy 1 µm) slowed both rings
   by 3 % at tt, left 78.3 ps at ss_hot and cut only the fast ring's seventh edge, and the 1.5 µm foot
   and the smaller header with a wider input pfet broke the 80 ps at ss_hot. Full-size dummies, no
   header dummy and a capacitor on the head node widened the spread.

   At ss_hot, at the trim's codes there (slow band 1, code 31, fast band 3, code 137) and with the
   same method, the drawn stage spread the first edge over 19.5 and 13.8 ps and the seventh over 19.9
   and 17.9 ps (slow and fast, laps 540.3 and 493.8 ps). With 10 fF on the foot they fell to 12.4 and
   10.5 ps and to 11.3 and 8.3 ps, so only the fast ring's seventh edge halved there.

   The best variant is the drawn stage (header 4, input pfet 3, input nfet 2, foot 3, header dummy 2,
   foot dummy 1.5, all L 0.15 µm) with 10 fF from the foot node to vss in every stage of both rings
   and of their copies. At tt it halved the seventh edge's spread on both rings, and the first edge's
   too but for the parked node. Its optimum is narrow and it did less at ss_hot, so the cells stay as
   drawn until it has been run at ff_cold, as a drawn capacitor, and in the settling run. The foot 2
   µm, 10 fF and 20 fF runs and a repeat of the drawn one held the step to 1.9 ps, because with 2 ps
   one freeze run of each of the first two stopped at its end time on a time step too small (node su).
   The drawn stage gave the same figures with either limit to 0.01 ps. The ss_hot freeze runs held it
   to 1.9 ps too. A variant took 160 to 240 CPU s for its freeze runs at a corner and about 10 s for
   its full-code run. benches/ring_freeze.py started the node of the freeze hold that the copies
   replaced and failed on it; it now starts the copy's nodes instead, and at tt two freeze points of
   the drawn ring gave first edges 7.4 and 9.3 ps and seventh edges 6.2 and 8.5 ps early (16.9 CPU s). Open: the rail's kick at the restart, and the foot capacitor
   at ff_cold and in the settling run.

Loop on the rebuilt TDC
-----------------------

The loop and cycles benches were ported to the rebuilt TDC (its trim on the rings' deck, the whole-TDC
deck in the settling run and the ten cycles, vernier_decode in the logic, the target at 8 steps) and
run at three corners. The cycles bench gave 10 right cycles of 10 at tt inside its CPU line, but the
settling run did not lock, so the port was reverted once to keep lock_typical and lock_cycles_typical
on the first cut's TDC (merge 6b360d7, reverted by 89e95b0). It was restored on top of the trim's
mended search, with a diagnosis of every conversion added to the settling run, and reverted again
when the settling run still did not lock with the rings' copies in place of the freeze hold (merge
9a376f7, reverted by fe225d6). Both stand in the history of main. The entries below are the port's
runs, all ``signoff sim`` of the schematic.

The restored port at tt
   Both benches ran at tt at commit 9d1b374 (``signoff sim signoff/thoroughlock.toml loop --corner tt``
   and the same for cycles, on the rings of main at 12e8703). The trim now starts from its typed
   codes and ended at band 1, code 13 and band 2, code 56 in 3 windows (step 14.95 ps, 86 edges at
   full code, window base 3).

   ========= ============================== ===== ====== ===== ===== ====== =============================
   bench     result                         fits  trim   check logic model  run
                                            (s)   (s)    (s)   (s)   (s)    (CPU s)
   ========= ============================== ===== ====== ===== ===== ====== =============================
   cycles    10 right cycles of 10          62.5  26.8   72.1  9.6   ..     1,117.1 (28,609 points at
                                                                            38.4 ms), probe 19.7
   loop      0 lock cycles, flag never up   71.0  30.6   53.1  18.7  64.4   1,424.2 (50,820 points at
                                                                            27.8 ms)
   ========= ============================== ===== ====== ===== ===== ====== =============================

   The cycles bench took 1,308.6 CPU s in all against its 2,280, and the loop bench 1,663.5 against
   its 2,700. The loop's check at 120 ps read 1.28 steps over the interval. Of 79 conversions 3 did
   not decode, and the lock flag never rose. Readings of 11 steps up to cycle 15 and of 5 steps at
   cycles 37, 39, 55, 57, 66 and 72 fell outside the detector's 2 steps about the target, so the
   longest run inside it was 21 conversions against 32.

The settling run's scatter is the rings' time lost at each restart
   The settling run prints each conversion's interval at the TDC's inputs (ref_clk and fb_clk at
   vdd/2, in fitted steps) beside its decoded reading, each ring's latched phases, its node levels at
   the logic's sample and its lap position at the freeze. It also fits each run of a ring from its
   sixth transition to the freeze as a steady ring (a stage delay and one offset for each of the six
   transitions of a lap) and gives the time that the ring lost at its restart: the time at which the
   new run's fit reaches the count at which the previous run's fit stood at its freeze, less the
   enable's edge. A node counts as switched past 0.25 and 0.75 of vdd, because a node frozen near
   mid-rail crossed vdd/2 back and forth and added 34 false transitions to the slow ring's count.
   The figures below are that diagnosis (commit 6cb1227, ``python3 benches/loop.py --diagnose`` with
   the run's step and window base) of the settling waveform of the tt run above, over the 60 decoded
   conversions from cycle 20 on. The loop bench at 6cb1227 (``signoff sim`` at tt) ran the same
   waveform again and printed the same figures itself, in 1,608.6 CPU s (fits 68.2, trim 25.8, check
   55.4, logic 19.1, model 61.8, conversions 1,377.0).

   ============================================================= =============================================
   figure                                                        steps rms (ps where given)
   ============================================================= =============================================
   reading less interval, about its mean (+0.60 steps)           1.33
   running sum of those errors, span                             8.44 steps
   shaped and unshaped parts (running sum's spread, 1 to 8 lags) 1.14 and 1.13
   slow ring's restart loss                                      0.71 (63.9 ps mean, 10.7 ps rms, 45 to 90 ps)
   fast ring's restart loss                                      0.70 (86.0 ps mean, 10.4 ps rms, 60 to 95 ps)
   both losses as steps, fast less slow                          1.22, correlation +0.95
   error less both losses                                        0.43, running sum 4.85 steps
   ============================================================= =============================================

   A slow ring that starts late shortens the reading and a late fast ring lengthens it, so the two
   losses enter with opposite signs. They correlate with the error at +0.87 (slow) and +0.76 (fast)
   each, and at +0.95 together, with no fitted weight. What remains, 0.43 steps rms, is about the
   0.41 steps of first-order shaped quantisation alone. The loss follows the freeze point within the
   stage. The slow ring lost 87 to 90 ps after freezes 0.1 to 0.2 of a stage past a node's rise, 55
   to 69 ps after freezes 0.6 to 1.0 of a stage past it, and 45 to 59 ps up to half a stage past the
   following fall. The fast ring lost 87 to 95 ps after freezes up to 0.45 of a stage past a rise, 65
   to 79 ps at 0.55 to 0.85 past it, and 60 to 66 ps past a fall. Each of the six readings of 5 steps
   came after a slow ring frozen 0.1 to 0.2 of a stage past a rise (87 to 90 ps lost) and a fast ring
   frozen half a stage past a fall (64 to 66 ps lost). A harmonic fit of the error on the lap positions alone, left out
   one conversion at a time, explains 0.84 steps rms on the slow ring's restart point and 0.48 on the
   fast ring's. In the waveform the nodes in transition at a freeze move on by 0.05 to 0.27 of vdd
   over the first 0.3 ns after the enable falls, and most nodes then creep up by up to 0.08 of vdd
   over the 7 to 8.5 ns freeze, those at the high rail to 1.03 to 1.06 of vdd (freezes 36 to 44). The
   loss is not shaped, because each conversion starts from a ring phase that already
   carries it, so it is what keeps the flag down. Open, in the rings' freeze and restart, where a
   loss that does not depend on the freeze point within about 7 ps (half a step) on both rings would
   leave the quantisation alone.

The cycles bench judged two cycles before the logic had a reading
   On the rebuilt TDC the cycles bench at tt (``signoff sim``, schematic) gave 8 right cycles of 10.
   The fine lines stayed at their preset level through cycle 3 and first moved after conversion 4,
   because the counter clear holds the rings frozen for two reference cycles after reset and the
   decoder's first reading after the clear only becomes its previous one. Cycles 2 and 3 therefore
   had no correction to judge. Conversions 1 to 3 are now the warm-up, printed apart. A start 4 steps
   above the lock point read 2.7 steps above it and decayed to 0.8 steps by cycle 11, which would leave
   the last judged cycles without a clear error, so the run starts 6 steps above. Ten right cycles of
   ten at tt, 1,675 CPU s (trim 248, check 75, run 1,270 for 28,613 points at 43.9 ms a point).

The settling run's 50 ps step scattered the rebuilt TDC's readings
   The settling run ran in batch ngspice with its step held to 50 ps, where the rings' edges fall
   wherever the steps are cut. At tt its 74 conversions read -2.3 to +2.8 steps off the interval from
   cycle 20 on (1.4 steps rms), their running sum wandered over 11 steps, which no first-order shaping
   allows, and the lock flag never rose (1,709 CPU s, 39,293 points at 31.3 ms a point). The
   transistor settling run now goes through ngspice's shared library with the trim's step, 10 ps
   while a ring's enable is up, from 0.5 ns before to 0.7 ns after every reference edge and for
   0.3 ns after the rings stop, and 50 ps elsewhere. At the same length it took 1,566 CPU s for
   47,900 points (32.4 ms a point). Readings from cycle 20 on then lay within 1.1 steps rms, and from
   cycle 51 to the end the loop read 8 or 9 steps every time, but the flag still never rose, since
   readings 3 or 4 steps low at cycles 25, 28, 36, 48 and 50 restarted the count of 32.

The trim pins sat at code 0 until the first reference edge
   The logic drives the TDC's bands and codes with its constant trim parameters, but d_cosim's
   outputs stay low until the first reference edge, so the rings' DACs sat at band 0, code 0 for the
   first 2.5 ns of the settling run. The first decoded readings then came out 8 to 10 steps above the
   interval (20, 18 and 19 steps at 10.2 steps) and took some 15 cycles, about the freeze holds'
   recovery after a band change, to come within 3 steps. With the pins held at the trimmed codes by
   sources from time zero, a hand run of the first 92 ns read 7 to 10 steps at 10.2 to 10.4 steps.
   The settling deck now holds them so, and in its full run the first decoded readings were 8, 7 and
   8 steps at 10.2 steps. The cycles bench needs no such hold, because its reference is high from
   time zero and the logic takes its reset values at once.

The settling run does not lock on the rebuilt TDC
   With the 10 ps step and the held trim pins, the settling run at tt (``signoff sim``, 0.8 µs, 79
   conversions, 3 of them before the first decoded reading) kept its lock flag down throughout. From
   cycle 20 on the readings lay -2.6 to +2.3 steps off the interval, 1.1 steps rms, where first-order
   shaping of the quantisation alone gives 0.4 steps. Readings of 11 steps at cycles 16 and 20 and of
   5 steps at cycles 49, 52, 60 and 62 fell outside the lock detector's 2 steps about the target, so
   the longest run inside it was 28 conversions against the 32 that raise the flag. The scatter is
   the residue-dependent error of the design review's entry on a ring's first lap after a freeze,
   which the loop cannot shape. Open, in the rings. The bench took 2,147 CPU s (fits 72, trim 274,
   check 75, logic 19, model 64, conversions 1,643 for 50,598 points at 32.2 ms and 4.2 Newton
   iterations a point), inside the plan's 2,700.

The ring trim stopped on a missing window at ss_hot
   At ss_hot both lock benches stopped in ring_trim.trim() with a KeyError on settings (1, 37, 3, 173)
   after 12 windows, so they never reached their conversion check. The settled rounds moved the slow
   code to 37 on their last round and then chose that code with the previous round's fast bracket, a
   setting that no window ran. The lock benches now name such a stop and print the trim's CPU
   seconds, and the trim's search runs the codes it chooses (Ring trim on the rings' deck, above).

The loop bench stops at its conversion check at ss_hot
   With the mended search the loop bench at ss_hot (``signoff sim`` at commit 9d1b374, schematic)
   trimmed in 3 windows to band 1, code 37 and band 3, code 146 (step 15.04 ps, 67 edges at full code,
   window base 4, trim 36.3 CPU s). Its check at 120 ps then stopped the bench: conversion 1 ended
   4.68 ns after the earlier edge, against the 4.50 ns limit, since a catch takes about a row's lap
   there (TDC bench at the corners, above). The bench took 162.6 CPU s (fits 63.8, check 61.9). The
   cycles bench was not run at ss_hot again. It shares the trim and the check, at 210 ps.

The lock benches stop at their conversion checks at ff_cold
   At ff_cold the ring trim ends in 19 windows at band 0, code 10 and band 0, code 76 (110 slow edges
   at full code, window base 3). The loop bench's check at 120 ps then read 8, 9 and 41 steps against
   7.8 steps, and the cycles bench's check at 210 ps read -19 steps against 13.7 in its third
   conversion, so both stop before their long runs (560 and 599 CPU s). The misreads are not traced
   yet.

The rings' copies halve the slow ring's restart loss but not the fast ring's
   With the steered trim DAC and the rings' copies that hold the rail through a freeze (A copy of the ring
   holds the rail through a freeze, above), the restored port's settling run at tt (``signoff sim`` of the loop bench at
   merge 9a376f7, schematic) still kept its lock flag down. The trim ended in 3 windows at the same
   codes as before. The slow ring's restart loss fell from 10.7 to 5.4 ps rms and now correlates with
   the error at only +0.37, but the fast ring's stayed at 12.0 ps rms (+0.76), so the readings lay
   1.17 steps rms about the interval from cycle 20 on, with a running sum spanning 16.3 steps, and
   0.76 steps rms remain after both losses. The bench took 2,462.3 CPU s (fits 68.4, trim 34.0,
   check 160.4, logic 22.3, model 68.3, conversions 2,107.2 for 57,610 points at 36.3 ms), inside its
   2,700, and its response against the model's step read 153 % apart. In the diagnosis above the fast
   ring lost 25 to 30 ps more after a freeze past a rise than past a fall, which the rail does not
   set; this run's losses were not broken down by freeze point. Open, in the stages' freeze
   (gro_restart).


Rebuilt TDC in the mismatch samples
-----------------------------------

The trim stopped on a setting read twice
   A coarse window closes while the freeze hold is still moving, so two windows at one setting can
   read on either side of the target. In sample 1 at tt the fast ring read 82.479 and 82.536 ps at
   band 1, code 144, against a target of 82.5 ps. The prediction took the two reads as its bracket,
   found no change of current between them and stopped the trim with "delay does not move with its
   current" (samples 1, 7 and 10 in CI at 2b1577b). The prediction now keeps the latest delay of each
   setting.

The trim read a floor of 234 ps from windows of different age
   In sample 5 the settled windows put the fast ring at 82.645 ps (band 1, code 192) and 82.217 ps
   (code 203), while an early window at code 195, scaled by the settled-to-early ratio of code 192,
   read 81.30 ps. The prediction paired code 195 with code 203, so more current gave a longer delay,
   and it reported a floor of 234.53 ps. The prediction now takes the nearest pair whose fit falls
   with current towards a floor below the target, and pairs of settled windows come first.

The DACs' diodes settle for hundreds of nanoseconds
   The DAC legs are switched at their drains, so a code change swings the drains of the legs' pfets and
   kicks the shared diode node pd. That node carries the gates of about 2,000 units of 0.42/2 µm, and a
   single 1/1 µm nfet feeds it. In sample 8, when the slow ring went from full code to band 1, code 13,
   pd rose 18 mV and came back with a time constant of about 57 ns, and between 190 and 265 ns it still
   moved 1.1 mV while the slow ring's delay moved 1.2 % (91.37 to 90.30 ps). A coarse window of 10 to
   30 ns therefore read the slow ring up to 2 % away from a settled window at the same codes (sample 1,
   band 1, code 17: 90.247 against 88.485 ps), and settled windows at one setting still differed by up
   to 0.07 %, more than the ratio's tolerance of 0.05 %. In samples 8 and 9 the bracket chose a fast
   code within tolerance, and the window run again at that code to leave the holds at it read 1.08965
   and 1.09025.

   The search now ends at the first settled window that meets both targets. Where a chosen code misses
   when run again, the fast code is bracketed afresh from new windows. The bracket moves by its own
   slope, and the fast ring aims at 90 ps over k/(k-1) while the slow code is still moving. A slow code
   within 1 % is kept once the next code towards the target has settled farther off or past the target,
   since a slow code step is 1 to 1.3 % at tt (before that, sample 5 swung between codes 8 and 9, at
   90.59 and 89.46 ps, until its rounds ran out). A trim's pass therefore rests on one settled window,
   and a window run again at its codes can read up to about 0.07 % away. The drift itself is the
   circuit's. Open: legs that steer their current into a dummy diode instead of switching their drains,
   so that a code change leaves pd where it was.

A sample's DNL follows its rings' phase spacing
   The plane's thresholds sit at the slow edge times less the fast ones, so a gap between two rising
   phases of a ring that differs from a third of its lap moves every threshold of that phase. Each
   picosecond by which one gap is long and another short costs about 0.067 LSB. In sample 8 the gaps at
   band 1 code 13 and band 2 code 150 were 187.3, 177.3 and 179.0 ps on the slow ring and 170.8, 161.7
   and 163.4 ps on the fast ring, which alone give 0.64 to 0.77 LSB with equal thresholds and the exact
   ratio, depending on the phases the rings start from. In sample 3 (band 1 code 10, band 2 code 182)
   they were 175.3, 184.2 and 181.5 ps and 170.0, 161.8 and 163.4 ps, and gave 0.653 LSB with equal
   thresholds. The nominal rings' gaps differ by 0.01 to 0.02 ps. These DNLs are the rings' own and
   stay misses.

   Two faults of the bench were found on the way. The plane's offsets were rotated by phase 1 of each
   ring, the phase that rises first from the power-up state, but the trim's last window starts where
   the window before it froze the rings (phase 2 of the slow ring and phase 1 of the fast one at tt,
   phases 2 and 0 in sample 3). The trim now reports the phase that rises first. The DNL was also
   taken from the first edges of that window, which follow a code change. At tt the fast ring's gap
   rose from 163.0 to 164.7 ps over its first 48 edges, which read as a ratio error of about 0.6 % and
   gave 0.584 LSB, against 0.030 LSB from the last 54 edges with the same nine thresholds. The DNL now
   takes each ring's last 54 edges of the window, where the delays have settled. The restart after a
   freeze is not in this figure and stays with the ring restart's own item.

The ten samples after these changes
   The tdc bench ran in the ten samples at tt with ``signoff sim signoff/thoroughlock.toml tdc --corner
   tt --samples 10`` (schematic, commit 896a9e5). The table gives the trimmed codes (slow band, slow,
   fast band, fast), the trim's windows, the ratio error of the last window, the CPU seconds of the
   trim and of the nine-comparator walk, the spread of each ring's phase gaps (slow, fast), the DNL
   and the bench's cpu_s. Samples 2, 5 and 10 failed their trim, and sample 2's DNL comes from a
   window that missed the ratio. Eight of the ten miss 0.5 LSB or give no figure, and they stay
   misses.

   ======  ===============  =======  =========  ========  ========  =========  =========  =====  ================================================
   sample  codes            windows  ratio (%)  trim (s)  walk (s)  gaps (ps)  DNL (LSB)  cpu_s  failure
   ======  ===============  =======  =========  ========  ========  =========  =========  =====  ================================================
   1       (1, 16, 1, 163)  15       -0.0087    338       47        7.2, 9.0   0.536      386
   2       (1, 11, 2, 191)  23       +0.0940    688       46        8.7, 11.0  0.899      734    ring ratio trims only to 1.09193 against 1.09091
   3       (1, 10, 2, 181)  8        -0.0406    209       35        8.8, 8.1   0.846      244
   4       (1, 12, 1, 234)  13       -0.0017    282       33        2.9, 8.2   0.491      314
   5       none             none     none       362       none      none       none       362    no settled bracket of the fast code in 4 rounds
   6       (1, 7, 2, 51)    19       +0.0114    408       36        5.4, 2.7   0.378      444
   7       (1, 10, 1, 131)  20       -0.0045    512       43        5.6, 15.0  0.810      555
   8       (1, 13, 2, 150)  9        -0.0139    252       36        9.9, 9.1   0.627      289
   9       (1, 13, 2, 73)   10       -0.0130    227       35        6.1, 6.6   0.569      263
   10      none             none     none       442       none      none       none       442    no settled bracket of the fast code in 4 rounds
   ======  ===============  =======  =========  ========  ========  =========  =========  =====  ================================================

   Sample 2 failed at the fast DAC's carry from code 191 to 192. Code 192 read 83.024 ps one window
   after code 190 and 82.629 ps after a 155 ns window at code 191, with the fast DAC's diode 0.3 mV
   apart, so no window at codes 190 to 192 read within 0.05 %. Samples 5 and 10 ran out of settled
   rounds. Sample 5 swung between slow codes 8 and 9, which read +0.65 % and -0.6 to -0.68 %, and
   commit df9a743 keeps a slow code within 1 % once the next code has settled past the target. With it,
   sample 5 (the tdc bench run directly on the sample's header and netlist, not through signoff)
   trimmed to (1, 8, 1, 182) in 18 windows at +0.0135 %, with gaps of 5.7 and 8.3 ps and 0.470 LSB, in
   534 CPU s. Sample 10 moved the slow ring from band 1 to band 0 in its settled rounds (101.7 ps at
   code 14). The nominal tt run at 896a9e5 was stopped so that the samples ran two at a time. At commit
   3107dad it trimmed to (1, 13, 2, 57) in 11 windows and 240 CPU s and gave 0.030 LSB, and its
   whole-TDC window read the ratio 0.21 % away from the trim's, against 0.05 %.

   The trim takes 86 to 94 % of a sample's CPU time, at 0.44 to 0.48 CPU s for each simulated
   nanosecond, and the walk takes 33 to 47 s. Samples 3, 4, 8 and 9, whose trims end in 8 to 13
   windows (450 to 640 ns), fit the plan's 6 CPU minutes. Samples 1, 2, 6 and 7 take 15 to 23
   windows and 386 to 734 s, and the failed trims of samples 5 and 10 took 362 and 442 s. The windows
   beyond ten are settled windows that wait on the DAC diodes' drift, so the line is met in every
   sample only once a code change no longer moves pd.

The ten samples with the corners' trim
   The search now starts from the corner's codes and its frozen rails and holds, moves the slow code
   at most twice outside the bracket rounds, steps the bracket by the floor of the pair's slope (at
   most 12 codes), redoes the bracket from fresh windows where the chosen code misses when run again,
   and ends at its first settled window on both targets. The tdc bench then ran at tt with ``signoff
   sim signoff/thoroughlock.toml tdc --corner tt --samples 10 -j 6`` (schematic, commit 1f1af16). The
   columns are those of the table above, and every trim met both targets.

   =======  ===============  =======  =========  ========  ========  ============  =========  =====
   sample   codes            windows  ratio (%)  trim (s)  walk (s)  gaps (ps)     DNL (LSB)  cpu_s
   =======  ===============  =======  =========  ========  ========  ============  =========  =====
   nominal  (1, 13, 2, 56)   3        -0.0174    33        32        0.005, 0.011  0.003      854
   1        (1, 15, 1, 140)  10       -0.0440    378       31        7.3, 9.4      0.605      409
   2        (1, 11, 2, 186)  10       -0.0169    238       38        8.7, 11.2     0.914      276
   3        (1, 10, 2, 182)  14       -0.0472    303       33        8.8, 8.4      0.848      336
   4        (1, 12, 1, 235)  13       +0.0176    465       41        2.9, 8.4      0.580      506
   5        (1, 8, 1, 178)   19       -0.0479    473       46        5.8, 8.5      0.428      520
   6        (1, 7, 2, 50)    8        -0.0028    227       37        5.5, 2.7      0.381      264
   7        (1, 10, 1, 131)  10       -0.0312    206       31        5.6, 15.5     0.782      237
   8        (1, 13, 2, 150)  12       -0.0237    209       45        9.8, 9.4      0.633      254
   9        (1, 13, 2, 75)   15       +0.0369    280       31        6.0, 6.8      0.503      311
   10       (1, 10, 2, 0)    12       -0.0436    191       30        14.9, 10.1    1.000      222
   =======  ===============  =======  =========  ========  ========  ============  =========  =====

   The nominal cpu_s includes the whole-TDC check, the freeze sweep and the conversions. Its whole-TDC
   window read the ratio 0.0004 % away from the trim's. Samples 5 and 6 meet 0.5 LSB and the other
   eight miss it, and they stay misses. Sample 10 trimmed at code 0 of the fast ring's band 2, with no
   code left below it. The trims of samples 3 and 5 end within 0.003 % of the ratio's tolerance, so a
   window run again at their codes can miss it, as noted above.

   At the same commit the tdc bench ran at ss_hot and at ff_cold (``--samples 0 -j 1``, schematic). Both
   trims took 3 windows from the corner's start, to (1, 37, 3, 146) at ss_hot in 36 CPU s (+0.023 %) and
   (0, 10, 0, 75) at ff_cold in 33 CPU s (-0.021 %), and both whole-TDC windows agreed with the trim
   within 0.005 %. The rest stays open. At ss_hot the freeze sweep failed 3 of 28 freezes on the slow
   ring and 24 on the fast one, only 5 of 15 conversions decoded (5 unfinished), and the nine-comparator
   walk stopped because comparator 0 held no decision after the slow-first lap (cpu_s 792). At ff_cold
   the freeze sweep failed 2 slow freezes, 9 of 15 conversions decoded with 3 of the wrong sign, and the
   fit gave a 148.9 ps step and no range, while the plane's DNL was 0.030 LSB (cpu_s 829).

Trim DAC with steered legs
--------------------------

A code change kicked the DAC's diode node
   benches/trim_dac.py steps the codes of both rings, frozen, on a deck of the bias and the two ring
   cells alone (7 s a case), and reads the ng diode's current against its level 1 µs later. It ran by
   hand on the kit's corner files (tt, and ss with high resistors and capacitors at 1.71 V and
   125 °C) and the cells' xschem netlists, at commit 547c6fe and again at 16c1efd. A switched-off leg
   let its pfet's drain rise to vdd and its channel go from saturation to triode, and both moved charge
   onto pd. The table gives the kick on pd and the time after the step until the current stays within
   0.01 % of its final level.

   ==========================================  =============  ===============  ===============  ===============
   step                                        ring           547c6fe, tt      16c1efd, tt      16c1efd, ss_hot
   ==========================================  =============  ===============  ===============  ===============
   full code to the tt start (1, 13, 2, 56)    slow           18.8 mV, 460 ns  0.18 mV, 79 ns   0.18 mV, 100 ns
   full code to the tt start                   fast           3.0 mV, 308 ns   0.07 mV, 38 ns   0.06 mV, 64 ns
   code 31 to 32 (slow), 127 to 128 (fast)     slow           7.7 mV, 304 ns   0.02 mV, 7 ns    0.03 mV, 9 ns
   code 31 to 32 (slow), 127 to 128 (fast)     fast           3.7 mV, 259 ns   0.01 mV, 6 ns    0.01 mV, 12 ns
   one code up (13 to 14, 56 to 57)            slow           1.1 mV, 215 ns   4 µV, 5 ns       4 µV, 6 ns
   one code up                                 fast           30 µV, 74 ns     1 µV, 8 ns       1 µV, 10 ns
   fast band 2 to 1                            fast           4.6 mV, 217 ns   0.05 mV, 28 ns   0.03 mV, 38 ns
   ==========================================  =============  ===============  ===============  ===============

   At 547c6fe the same cases at ss_hot took 96 to 592 ns. Every leg now has a second switch, driven by
   its bit's inverse, that steers the leg's current into a dump diode (nd, 11 units of the starving
   diode's device on the slow ring and 3 on the fast ring, so that nd sits near ng at mid code) when
   the bit is clear. The fast ring's band cuts are steered the same way. The pfet then stays saturated
   and its drain moves only by the difference of ng and nd. The local diode is doubled (576 and 954
   units, fed by two unit legs from vbn), which halves pd's time constant, and the step from full code
   to a start code, which now settles in 38 to 100 ns, no longer lies in the trim's deck, since the
   full-code window runs in a deck of its own. The mean current step is unchanged (0.0776 % a fast code
   at tt).

The slow DAC's top legs left saturation at ss_hot
   Each bit switch was one 0.42/0.15 µm nfet, whatever its leg. At ss_hot the 544-unit leg carried
   12.3 µA through it with its pfet's drain at 1.63 V, 80 mV from the supply, against 14.9 µA for 32
   times the 17-unit leg (operating point at 547c6fe, code 32, band 1). The step from code 31 to 32
   therefore lowered the current by 3.3 % at ss_hot, where it should raise it by 1.1 %, and by +0.76 %
   at tt. A bit switch now has one unit for each 34 units of its leg (up to 16 on the slow ring's top
   bit, 3 on the fast ring's), and the same step gives +1.09 % at tt and +0.89 % at ss_hot (16c1efd).

Windows at one setting read apart by the phase they started at
   ring_trim.ring_delay() fitted one line through the merged rising edges of a ring's three phases.
   Under mismatch the three gaps of a lap differ by 3 to 20 ps, and over a span of six laps the fitted
   slope then tilts by an amount that depends on which phase begins the span. Gaps of 185, 177 and
   178 ps read 90.012, 89.969 and 90.019 ps for a 90 ps stage. A window starts wherever the last one
   froze the ring, so windows at one setting read apart. In sample 10 at 16c1efd the slow ring at band
   1, code 10 read 90.54 or 90.63 to 90.66 ps in 15 windows in turn, with no change of its code, and
   the fast ring's steps between neighbouring codes read 0.025 to 0.08 %. The earlier spread of up to
   0.07 % between settled windows at one setting, and the bracket's step of 0.067 % at tt, hold this
   tilt as well as the diode's drift. Each phase is now fitted on its own edges and the three lap
   times are averaged (3c95e96).

The fast bracket stopped at the end of its band
   In sample 7 at 16c1efd the fast ring reached band 1, code 255, still 0.087 % short of the ratio,
   and the bracket, which took a band's last code as its end, chose it. A bracket whose two codes lie on
   one side at a band's end now predicts again over every band and moves there when another band is
   nearer.

The mismatch samples took new draws
   The added devices draw their own mismatch, and the draws follow the netlist's order, so a sample
   number no longer gives the ring devices the values that it gave before. Sample 6's fast gaps spread
   2.7 ps at 1f1af16 and 16.3 ps at 16c1efd, and sample 3's fast ring held its 21.5 ps spread over a
   120 ns window at its trimmed codes (run by hand on the sample's header and netlist), so the spread is
   the ring's and not a restart. The DNL of a sample number is therefore not comparable with earlier
   runs of the same number.

The ten samples with steered legs
   The tdc bench ran in the ten samples at tt with ``signoff sim signoff/thoroughlock.toml tdc --corner
   tt --samples 10 -j 2`` (schematic), first with the changed DAC alone (16c1efd) and then with the
   phase-wise fit and the band change of the bracket (3c95e96). The columns are those of the tables
   above, with the bracket's step (the fast ring's relative step between the last bracket's codes,
   empty where the search met both targets before a bracket) and the CPU seconds at 16c1efd. Sample 10
   at 16c1efd was stopped in its trim after 348 CPU s and 25 windows, its slow ring reading 90.54 or
   90.65 ps at one code by turns, and sample 7 there failed at band 1, code 255 (-0.087 %).

   =======  ================  =======  =========  ========  ========  ============  =========  ========  =====  ==========
   sample   codes             windows  ratio (%)  trim (s)  walk (s)  gaps (ps)     DNL (LSB)  step (%)  cpu_s  16c1efd
   =======  ================  =======  =========  ========  ========  ============  =========  ========  =====  ==========
   nominal  (1, 13, 2, 56)    3        -0.0344    36        25        0.004, 0.007  0.039                747    762
   1        (1, 15, 1, 227)   11       -0.0244    110       30        7.3, 9.7      0.716      0.035     141    185
   2        (1, 11, 2, 129)   7        -0.0111    86        33        8.7, 8.1      0.630      0.039     119    157
   3        (1, 10, 1, 167)   7        +0.0163    68        26        8.8, 21.5     1.000      0.038     95     101
   4        (1, 12, 2, 149)   8        -0.0111    73        28        2.9, 14.3     0.717      0.049     102    102
   5        (1, 8, 1, 33)     7        -0.0176    69        26        5.8, 23.3     1.000      0.037     96     153
   6        (1, 7, 2, 118)    6        -0.0268    66        31        5.4, 16.3     0.886                97     126
   7        (1, 10, 2, 0)     22       +0.5116    260       32        5.6, 2.5      0.659      0.048     292    194
   8        (1, 13, 1, 100)   7        -0.0108    66        30        9.8, 9.8      0.703      0.056     97     84
   9        (1, 13, 1, 160)   6        -0.0240    57        27        6.0, 6.0      0.361                84     108
   10       (1, 11, 2, 110)   6        -0.0029    56        26        14.8, 5.6     0.798                83     none
   =======  ================  =======  =========  ========  ========  ============  =========  ========  =====  ==========

   Every sample now takes 83 to 292 CPU s, inside the plan's 6 CPU minutes, against 222 to 520 s at
   547c6fe, and a settled window takes 10 to 35 ns of simulated time against up to 250 ns. Sample 9
   meets 0.5 LSB and the others miss it, from their rings' phase spacing, and they stay misses. Sample
   7 failed its trim, because its fast DAC leaves a gap between its bands: band 1, code 255 reads
   82.647 ps (-0.075 % in the ratio) and band 2, code 0 reads 82.161 ps (+0.51 %). The nominal bands
   overlap by 2.3 % in current (1,775 and 1,735 units), which the band legs' mismatch can close, so the
   overlap must grow. The search then ended at band 2's bottom code, not at band 1's top one, which read
   closer. Sample 8's bracket, codes 99 and 100 of band 1, spans a carry, and its step of 0.056 % is
   over the 0.05 % that every step must keep. The nominal tt corner ended on its first settled window,
   before a bracket.

The fast DAC's step at tt sits on its limit
   ``python3 benches/ring_trim.py --bracket`` trims and then runs settled windows at the trimmed fast
   code and the next one up twice in turn, in one transient from the trim's end state. At tt (the
   header and netlist of the nominal run at 3c95e96, by hand) band 2, codes 56 and 57 read ratio
   errors of -0.0320, +0.0207, -0.0324 and +0.0237 %. The fast ring's step was 0.0456 % in the first
   pass and 0.0528 % in the second, and the two windows at one code lay 0.0055 % apart (85 CPU s in
   all). The kick no longer moves these windows, but the step itself is at the 0.05 % that every step
   must keep, so it stays a miss. A band's step follows its current per code, 1.64 units of 1,826 at
   band 2, code 56. On the changed DAC the gro bench gives mean fast steps of 0.0453, 0.0468, 0.0484
   and 0.0488 % for bands 0 to 3 at tt and 0.0445 to 0.0474 % at ss_hot, and 0.0529 and 0.0464 % at
   its own bracket (``signoff sim benches/vernier.toml gro --corner tt,ss_hot``, 5e8c109). That bench
   fails on its restart figures, as before.

The ss_hot trim started from the old DAC's codes
   The bit switches now pass the slow DAC's full top leg at ss_hot, so the slow ring's code for 90 ps
   fell from 37 to 31, and full code gives 73.36 ps a stage against 90 ps. From the old start (1, 37,
   3, 146) the ss_hot trim took 8 windows and 88 CPU s to (1, 31, 3, 137) at -0.047 % (3c95e96). The
   table of starts now holds (1, 31, 3, 137) with the rails and holds frozen there (g 1059.9 and
   1027.2 mV, h 1057.3 and 1012.8 mV, vt 222.1 and 176.2 mV, from ``python3 benches/ring_trim.py`` on
   the same header and netlist), and the trim took 4 windows and 50 CPU s to (1, 31, 3, 138) at 2c1baa4.
   The tt and ff_cold trims still end in 3 windows at their table's codes, (1, 13, 2, 56) and (0, 10,
   0, 75), so those entries stay.

The tdc bench at the corners with steered legs
   ``signoff sim signoff/thoroughlock.toml tdc --corner ss_hot,ff_cold --samples 0 -j 2`` (3c95e96)
   and the nominal run of the samples' command took 747 CPU s at tt, 756 at ff_cold and 765 at ss_hot,
   and the ss_hot run from the new start took 787 s (2c1baa4), all inside the plan's 20 CPU minutes.
   At 547c6fe the same tt run took 716 s, with a trim of 27 s against 36 s. The later stages are
   unchanged by the DAC: at tt 13 of 15 conversions decoded at both commits, with one freeze of the
   fast ring misread and one comparator failure, and at ss_hot 4 of 15 decoded and the
   nine-comparator walk stopped (2c1baa4). At ff_cold all 15 decoded, 3 with the wrong sign and the
   worst 77 steps off, so the fit gave 17.21 ps and no range.

The fast DAC's bands overlapped too little for mismatch
   The fast DAC's bands overlapped by 0.89, 1.39 and 0.42 % of the delay at tt (band 0 on 1, 1 on 2
   and 2 on 3), which is 0.03 to 0.11 of a band's span, while the band legs' mismatch moves one band
   against the next by up to 2 %. The same band windows run by hand with the mismatch header of seed 7
   (a deck of the bias and the two rings alone, so the draws are not those of tdc sample 7) read
   overlaps of -1.07, +2.63 and -1.16 %, because the bands with b0 set ran 1.6 to 2.2 % faster than the
   nominal ones and the others at most 1.0 %. The mean step was already 0.047 to 0.049 % at tt, so
   a band's span could not grow. The overlap was taken instead from the ends of the range, where band 0
   at code 0 ran 3.5 % slower than 82.5 ps at ff_cold and band 3 at full code 4.3 % faster at ss_hot.

   The base is now 1260 units, of which b0 cuts 110 and b1 145 (bit switches of 3 and 4 units), and
   the mirror's band legs are 30 units (b0), 60 units (b1) and 20 units (both bits), with switches of
   6, 11 and 8 µm. The replica legs stay a tenth of them (3, 6 and 2 units). The sizes came from a fit
   of log delay against log current to the old DAC's band ends at each corner, which predicted the new
   band ends within 0.25 ps. The table gives the new band ends from the gro bench's band windows
   (``python3 benches/gro.py --corner C --bands``, schematic at c18fe4d, which holds the sizes of
   bb86f7a), with the mean fast step of each band and each band's overlap on the next one up, in % of
   the delay.

   =======  ======================================================  ==============================  ================
   corner   fast spans, code 0 to full, bands 0 to 3 (ps)           mean steps (%)                  overlaps (%)
   =======  ======================================================  ==============================  ================
   tt       103.72-92.30, 94.20-83.35, 85.23-75.50, 77.82-68.61     0.0457, 0.0480, 0.0475, 0.0494  2.04, 2.23, 3.02
   ss_hot   122.12-108.80, 110.94-98.33, 100.43-89.23, 91.87-81.50  0.0453, 0.0473, 0.0464, 0.0470  1.95, 2.12, 2.92
   ff_cold  83.73-74.74, 76.28-67.73, 69.25-61.58, 63.46-56.16      0.0445, 0.0466, 0.0460, 0.0480  2.03, 2.21, 3.01
   =======  ======================================================  ==============================  ================

   The overlaps are now 0.16 to 0.25 of a band's span, and the seed-7 deck reads 0.08, 3.45 and 1.35 %.
   The ends keep 1.5 % at ff_cold (83.73 ps at band 0, code 0) and 1.2 % at ss_hot (81.50 ps at band 3,
   full code). The mean step stays under 0.05 %, but a band's step falls along its codes with the
   current, and the current ratio puts band 3's first codes at tt near 0.055 % (not measured). The ring trim (``signoff sim
   benches/vernier.toml ring_trim --corner tt,ss_hot,ff_cold -j 2``, bb86f7a) ended at (1, 13, 2, 67)
   in 5 windows and 52 CPU s at tt (-0.025 %), (1, 31, 3, 215) in 6 windows and 72 s at ss_hot
   (-0.014 %) and (0, 10, 0, 35) in 11 windows and 184 s at ff_cold (-0.035 %), from the old starts.
   These codes and the rails and holds frozen at the end are the corners' starts now, and from them the
   same command (cd68bb8, bench and schematic as at 998e056) ends in 3 windows at every corner, at the
   same codes: 34 CPU s at tt (-0.027 %), 37 s at ss_hot (-0.012 %) and 43 s at ff_cold (-0.039 %).

The ten samples with the wider band overlap
   The tdc bench ran in the ten samples at tt with ``signoff sim signoff/thoroughlock.toml tdc --corner
   tt --samples 10 -j 2`` (schematic, commit 998e056). The band change altered only sizes, not the
   device count, so the draws are those of 3c95e96 (the slow gaps agree within 0.1 ps). The columns are
   those of the tables above. The step is the fast ring's relative step between the last two windows
   at neighbouring fast codes, empty where the search met both targets before such a pair.

   =======  ================  =======  =========  ========  ========  ============  =========  ========  =====
   sample   codes             windows  ratio (%)  trim (s)  walk (s)  gaps (ps)     DNL (LSB)  step (%)  cpu_s
   =======  ================  =======  =========  ========  ========  ============  =========  ========  =====
   nominal  (1, 13, 2, 67)    3        -0.0268    28        43        0.014, 0.032  0.021                1042
   1        (1, 15, 1, 147)   6        -0.0131    53        36        7.3, 11.6     0.607                89
   2        (1, 11, 2, 46)    8        -0.0494    115       32        8.7, 4.8      0.508      0.049     147
   3        (1, 10, 2, 65)    6        -0.0115    58        31        8.8, 6.7      0.599      0.049     89
   4        (1, 12, 1, 186)   7        -0.0500    100       46        2.9, 6.3      0.407      0.053     147
   5        (1, 8, 1, 19)     6        +0.0085    83        55        5.8, 4.1      0.358                139
   6        (1, 7, 2, 36)     7        -0.0408    93        60        5.5, 12.2     0.604      0.027     153
   7        (1, 10, 1, 144)   7        -0.0345    89        41        5.5, 12.3     0.629      0.021     131
   8        (1, 13, 2, 104)   10       +0.0376    173       52        9.8, 9.8      0.732      0.051     226
   9        (1, 13, 2, 38)    11       +0.0042    163       65        6.0, 7.2      0.528      0.043     228
   10       (1, 11, 1, 192)   8        -0.0143    141       57        14.8, 2.5     0.741      0.088     199
   =======  ================  =======  =========  ========  ========  ============  =========  ========  =====

   Every sample now trims, sample 7 at band 1, code 144, and takes 89 to 228 CPU s, inside the plan's
   6 CPU minutes. The nominal run took 1,042 CPU s against 747 s at 3c95e96, still inside 20 minutes,
   and it decoded 15 of 15 conversions (14.94 ps, range 1.196 ns) against 13 at 3c95e96, with 5 of 28
   fast freezes failed against 1. Samples 4 and 5 meet 0.5 LSB and the other eight miss it, from their rings'
   phase spacing as before, and they stay misses. Sample 4 ended on the ratio's tolerance itself.

   The steps show that the binary legs' mismatch, not the bands, now limits the fast step. Windows at
   one code read up to 0.018 % apart (sample 4, code 183), so a single pair's step holds that much
   noise, but the carries do not. Sample 10 stepped 0.088 % from code 191 to 192 against 0.045 % from
   179 to 180, and in sample 8 the fast delay rose by 0.011 % from code 79 to 80, where a higher code
   must lower it. These stay misses of the step of at most 0.05 %.
