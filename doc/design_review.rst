Design review
=============

The plan was reviewed before any design work, and a second set of cases was raised
later by reading the plan and the specification. Each finding is listed below with the
change it caused and the test or run that covers it now. A finding whose test does not
exist yet says so, and its open item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the reference chain in the start branch, the calibration input time was
       R(0) - R(code), which is never positive, so bit 0's boundary (about +16 ps at
       fast, +40 ps at slow) was never bracketed and no calibrated row could be measured.
     - high
     - The reference chain delays the stop branch and a replica of its zero-code path
       delays the start branch, so the input time rises from zero with the code.
     - The start unit and the reference chain are built this way. The reference bench
       (`tool/vernier reference`, `make reference`, run outside CI) reads
       R(code) - R(0) from the flip-flop ports and shows it rising from zero with
       every single bit and the full code at typical, slow and fast (doc/tdc.rst).
       `size tdc` holds stage 0's boundary at code 0 (T0) at least 4 sigma of the
       branches' offset into the reference chain at every fitted corner, so that the
       calibration can bracket it in every mismatch sample (tool tests front-bound-t0-*). The calibration test in which
       step 2 fails when no code brackets stage 0 is not built yet
       (unbuilt:tool_calibrate).
   * - 2
     - An 8-bit reference chain of about 1 ps steps only 0.61 to 0.67 ps at fast, so
       full code falls short of b0 + 15 LSB, the last two stages share a code and the
       last width collapses.
     - high
     - 9 or 10 bits, at most 1 ps a step at slow, full code at least b0 + 15 LSB plus
       10% at fast, and a run whose target lies past full code fails.
     - The reference chain has 10 bits. `size tdc` holds its step (the largest gap
       between the delays of any two codes) at 1 ps or less and its range at
       (T0 + 165 ps) x 1.1 or more at every fitted corner, and prints both (tool
       tests front-bound-step-*, front-bound-range-* and front-gap-*). The reference
       bench measures both, and `make reference-check` compares them with the sizing
       report within 15%; it is not in CI while the bench's ports and arrivals
       disagree (miss:reference-ports-agree). The test with a target beyond full
       code belongs to the calibration command, which is not built yet
       (unbuilt:tool_calibrate).
   * - 3
     - An nmos gate load slows a falling node about three times as much as a rising
       one at slow, so a bank sized on one edge direction lacks range or breaks the
       2 ps trim step.
     - high
     - Two-inverter stages with the bank on the fast stage's inner node, which falls
       during a conversion. The step is measured for each edge direction.
     - The stage bench prints the step of each trim bit for a falling and a rising
       trim node at every corner, on the extracted stage. `tool/vernier characterise`
       measures the step of a switched gate load on a falling and on a rising node at
       each corner, and the model fits gate loads for each edge direction. On the
       1.0/2.0 um stage a 0.3 um, L 0.22 unit gave 1.64 ps falling and 1.26 ps rising
       at slow in that run, a ratio of 1.3 at stage level, while per unit of
       capacitance in the delay window the ratio is about 2.8.
   * - 4
     - The budgets contradicted each other: the calibration needs 20 to 32
       conversions, a conversion costs 8 to 22 s, and the sign-off runs did not fit
       the CI time on 2 cores.
     - high
     - Budgets counted in conversions, a lean device count (one multi-finger device per
       trim bit), partial and pipelined transients, and `make bench`.
     - The extracted stage holds 32 devices (each trim bit as at most four fingers of
       up to 2.4 um, `size tdc` holding 32 as a bound), against 103 in the first
       drawn stage. `make bench` runs one 10 ns transient of the 16-stage strip on the
       extracted stage at typical and prints its CPU time; the calibration it will
       time is not built yet. The CI time is recorded in each closing note.
   * - 5
     - Under a layout fault only nets labelled in the top cell keep their names, so
       benches that probe inner nodes would lose their vectors and a fault would count
       as not caught.
     - high
     - Every probed net carries a label in the top cell, and a bench fails when a
       probed name is missing from its netlist.
     - The stage layout labels s_mid and f_mid beside its ports. The three fault
       entries and the missing-label test are not built yet
       (unbuilt:fault_slow_wide, unbuilt:fault_trim_lsb, unbuilt:fault_stage_swapped).
   * - 6
     - A sampler stuck at its metastable point, or a measure past the end of the
       transient, reads between 20% and 80% of vdd and would be taken as a boundary
       exactly on target.
     - medium
     - An unresolved read counts only inside a bracket of at most 0.1 ps, or between
       adjacent trim codes, whose ends resolved to opposite decisions. Anything else is
       an error.
     - No test yet. The calibration command is not built (unbuilt:tool_calibrate).
   * - 7
     - With the trim unit bounded only from above, a small unit (0.87 ps at slow)
       leaves the largest step at 1.74 ps once the LSB load is removed, so the named
       fault would pass the trim step row.
     - medium
     - The mean unit at slow is kept between 1.1 and 1.35 ps and no step exceeds
       1.6 ps, and `size tdc` prints the largest step with bit 0 removed beside the
       2 ps limit. On the extracted stage the unit is 1.308 ps at slow.
     - The tool tests size-unit-examples (units of 0.9 and 1.4 ps fail) and
       size-bound-* (each bound just inside and just past). The trim_lsb_removed fault
       entry is not built yet (unbuilt:fault_trim_lsb).
   * - 8
     - Minimum devices give a stage sigma of about 1.8 ps at fast and 4.9 ps at slow,
       so the raw LSB at slow needs more trim range than 31 steps of 1.6 ps.
     - medium
     - Mismatch, range and step are sized together. The first cut has 6 trim bits.
     - `tool/vernier characterise --devices extracted` measures the sigma of ts, tf
       and ts - tf over 30 fixed seeds of the kit's mismatch models on the extracted
       netlist of the drawn stage, with its wiring, at every fitted corner. `size tdc`
       prints the sigma it used at each corner, scaled from that sample to the sizes
       it tries, and sizes the chains, the bit count and the range against it (tool
       tests size-bound-range and size-sigma-*). doc/tdc.rst gives the sample of the
       committed stage. The dnl_mc row needs the calibration (tdc:spec:dnl_mc in
       signoff/pending).

Two lower findings were noted. At ss, 1.08 V and -40 C the trim range needs about 12%
more codes than at the locked slow corner. The sizing tool fits that crossing and
holds the range and the raw LSB there (tool tests size-worst-range-both-orders and
size-worst-lsb-both-orders), and the stage and strip benches were run there once
(doc/crossings.rst).
The bracket-based DNL is about 0.35 LSB at slow by construction, so the full
characterisation run will report the exact DNL beside it. That run does not exist
yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Failing case
     - Disposition
     - Covered by
   * - 1
     - In calibration mode both chains start from the same edge, so q only tells
       whether R(code) - R(0) exceeds an unknown boundary. A die whose delays all scale
       together gives the same codes, and the loop cannot tell an 11 ps LSB from a
       26 ps one without a way to measure the reference delays from the ports.
     - Fixed in the start unit. Two flip-flops sample the chain inputs on
       `sample_clk`, which is asynchronous to cal_edge, and their outputs are ports.
     - The reference bench finds each flip-flop's boundary by moving the
       `sample_clk` edge (bisected to 0.1 ps) at code 0, every single bit and the
       full code, and prints R(code) - R(0) from the ports beside the same delay
       from the arrival times at the flip-flop inputs; the two must agree within
       0.2 ps or the bench fails. It also counts (start high, stop low) pairs over
       sampled phases and prints p Tcal with its sigma. The measurement code has
       tool tests of its own (reference-*). On the drawn cells the ports read 4 to
       5% under the arrivals, so the bench fails; this is open as
       miss:reference-ports-agree, and the bench runs outside CI.
   * - 2
     - The cross-coupled NAND sampler resets itself when its inputs fall. If stop falls
       while start is still high, a sampler that decided for stop flips to q = 1, and
       in the other order a good code turns to zeros.
     - Fixed in the start unit, whose hold latches keep each chain input high from
       its rising edge until clear in normal mode.
     - The tool test sampler-holds-after-stop-falls, which now runs through the start
       unit and passes, and hold-stop-falls-first and hold-start-falls-first (start
       unit and three stages, q kept until clear and all low after it). The hold
       bench prints the held decisions in both orders at typical, slow and fast on
       the extracted cells, and hold-mode-change shows a normal-mode conversion after
       RDC calibration mode and a clear giving the q of one from power-up.
   * - 3
     - The decoder has no wordline enable, so a row stays on during precharge and a
       repeated address gives no new wordline edge.
     - Not built yet. The decoder needs an enable that gates all 16 wordlines.
     - Nothing yet. Open under unbuilt:decoder.
   * - 4
     - The precharge enable has no defined driver, so an ideal source in the bench can
       hide the 30 um or more of gate that it switches.
     - Not built yet. The decoder's description must state the enable's polarity, its
       pin capacitance and the driver that the precharge bench uses.
     - Nothing yet. Open under unbuilt:decoder.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Failing case
     - Disposition
     - Covered by
   * - 9
     - The stop pulse loses about 0.4 of every stage's trim delay in the calibration
       modes, so a short `cal_edge` pulse is gone before the late samplers read it.
     - `size tdc` prints the pulse loss a stage at full trim. The least high time
       of `cal_edge` and the reads of each q before either input falls belong to
       the calibration command.
     - Not built yet (unbuilt:tool_calibrate).
   * - 10
     - The flip-flop pair counts (start high, stop low). With stop early on both edges
       the count reads the falling-edge pair, so every reading is off by twice the
       offset.
     - Fixed. In RDC calibration mode the stop branch carries D0, one gate load on
       the node that falls with each edge. `size tdc` sizes both against the
       branches' offset plus 4 sigma at every fitted corner and prints D0 beside it.
     - Tool tests front-bound-d0-rise-*, front-bound-d0-fall-* and
       front-d0-positive-offset; reference-count-negative (stop early by 2 ps on both
       edges reads +2 ps, the signed difference -2 ps); the reference bench, which
       prints the zero-code D0 on each edge and counts from both terms (run outside
       CI, doc/tdc.rst).
   * - 11
     - The calibration budget at the plan's rates is about 400 s a run, four times
       what 2 cores allow.
     - Open. The start unit and reference chain add about 200 extracted devices to
       the converter, which the calibration issue must count.
     - Not built yet (unbuilt:tool_calibrate); `make bench` times the strip only.
   * - 12
     - The trim bench could not launch every code in one transient, because the stop
       pulse narrows with the trim code.
     - Belongs to the converter's trim bench.
     - Not built yet (tdc:spec:trim_step).
   * - 13
     - A reference code whose delay departs from its bit sum fails the DNL.
     - The reference chain's coarse bits are below binary, so codes overlap. The
       bound on the departure and the step to the neighbouring code belong to the
       calibration command.
     - Not built yet (unbuilt:tool_calibrate).

Stage energy and simulation cost
--------------------------------

The first drawn stage was measured as a 16-stage strip outside the reviews, and the
sizing basis of the plan was changed after it.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - Failing case
     - Fix
     - Covered by
   * - The first stage (1.5/3.0 um slow and 1.0/2.0 um fast inverters, a 52.1 um slow
       gate load, 103 extracted devices) took 4.98 to 5.82 pJ for the chain alone at
       fast, against 5 pJ for the whole converter, spanned 4.59 ns at slow, and a
       10 ns transient of the strip took about 400 s of one core.
     - `size tdc` predicts the strip's energy from the switched capacitance of every
       node and the inverters' own supply charge, and holds the calibrated energy at
       3.5 pJ, the span at 3.5 ns and the stage at 32 devices, choosing among chain
       sizes, bit counts and two ways of buying the slow delay. The stage was redrawn
       to the result.
     - The strip bench (benches/strip.sp) at the three corners, compared with the
       sizing report in `make size-check`, and `make bench`. doc/tdc.rst gives the
       figures.

