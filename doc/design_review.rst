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
       every single bit and the full code at typical, slow and fast (converter notes).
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
       bench measures both from the ports outside CI (13 to 34 minutes of one core
       a corner), and `make size-check` compares the step and range read from the
       arrivals (bench reference_arrivals) with the sizing report within 15% in CI.
       The test with a target beyond full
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
     - The stage layout labels s_mid and f_mid beside its ports, and the converter's
       generator (layout/tdc.tcl) labels every port and every chain net between cells
       (s0 to s16, f0 to f16, rdc_in, rdc_out) on metal in the top cell. The trim
       bench checks each probed net against the netlist it was given before any run
       (tool tests trim-probes-missing, on a converter without f7, and
       trim-missing-vector), and the energy bench fails where s16 or f16 is missing
       (energy tests). The trim_lsb_removed fault entry plants a layout fault in
       stage 7. The other two fault entries are not built yet
       (unbuilt:fault_slow_wide, unbuilt:fault_stage_swapped).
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
       tests size-bound-range and size-sigma-*). The converter notes give the sample of the
       committed stage. The dnl_mc row needs the calibration (tdc:spec:dnl_mc in
       signoff/pending).

Two lower findings were noted. At ss, 1.08 V and -40 C the trim range needs about 12%
more codes than at the locked slow corner. The sizing tool fits that crossing and
holds the range and the raw LSB there (tool tests size-worst-range-both-orders and
size-worst-lsb-both-orders), and the stage and strip benches were run there once
(crossings notes).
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
       tool tests of its own (reference-*). On the drawn cells the ports and the
       arrivals agree within 0.07 ps at typical, slow and fast (section Start unit
       and reference chain after extraction). The bench runs outside CI.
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
       branches' offset plus 4 sigma, and against the start flip-flop's capture
       (section Start unit and reference chain after extraction, row 2), at every
       fitted corner and prints D0 beside it.
     - Tool tests front-bound-d0-rise-*, front-bound-d0-fall-* and
       front-d0-positive-offset; reference-count-negative (stop early by 2 ps on both
       edges reads +2 ps, the signed difference -2 ps); the reference bench, which
       prints the zero-code D0 on each edge and counts from both terms (run outside
       CI, converter notes).
   * - 11
     - The calibration budget at the plan's rates is about 400 s a run, four times
       what 2 cores allow.
     - Open. The start unit and reference chain add about 200 extracted devices to
       the converter, which the calibration issue must count.
     - Not built yet (unbuilt:tool_calibrate); `make bench` times the strip only.
   * - 12
     - The trim bench could not launch every code in one transient, because the stop
       pulse narrows with the trim code.
     - The trim bench (`tool/vernier trim`) launches every code in VC calibration
       mode, several pulses in the chain at once, with even stages at code c and odd
       stages at 63 - c, each launch high for the summed predicted loss of its codes
       plus a margin (at least 5 fast stage delays, which the start unit needs), and
       splits the codes over as many transients as that needs. Every code change lands at least 100 ps
       before the next rising edge reaches its stage, which the bench checks on the
       measured crossings.
     - Tool tests trim-high-time-follows-code, trim-schedule-*, trim-switch-* and
       trim-pulse-lost (a pulse that never reaches f16 fails). `make trim-check`
       compares one step of the bench with the shift of that stage's boundary
       bisected in normal mode, within 0.1 ps. It read -0.050 ps at stage 0, code 0
       to 1, at typical on 2026-12-23 (27 runs, 737 s of one core), and runs outside
       CI for its cost (miss:trim-check-outside-ci).
   * - 13
     - A reference code whose delay departs from its bit sum fails the DNL.
     - The reference chain's coarse bits are below binary, so codes overlap. The
       bound on the departure and the step to the neighbouring code belong to the
       calibration command.
     - Not built yet (unbuilt:tool_calibrate).

Start unit and reference chain after extraction
-----------------------------------------------

The reference bench and probes on the extracted start unit and reference chain found
these after the cells were drawn. The probes (a bisection of each flip-flop's
boundary at codes 0 and 256, and the arrivals at the chain inputs at eight codes in
both calibration modes) ran outside the tool at typical.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The start branch's D0 nodes ran beside their stop twins on neighbouring metal2
       levels (4.0 fF between x_s and x_f, 4.2 fF between e_s and e_f), so the
       start branch's arrival moved by up to 20 ps with the code at typical, and the
       reference chain's delays read at the chain inputs depended on the time
       between the branches.
     - high
     - The generator's router keeps each start net and its stop twin at least one
       level apart where they overlap; the couplings are now 1.4 fF.
     - The reference bench's agreement of ports and arrivals (row 2). The start
       branch still moves by about 7 ps with the code in RDC calibration mode and
       by 22 ps in VC calibration mode (row 5).
   * - 2
     - The ports read R(code) - R(0) up to 3.6 ps under the arrivals (reference bench
       on commit f8438b5). f_out ran on metal2 over the start flip-flop (1.2 fF to its
       clkb, 1 fF to s_out, 1 fF from the stop driver's strip to the flip-flop's
       output strip), and at code 0 the stop edge came at the start flip-flop's
       boundary, so it moved that boundary by 2 ps between codes 0 and 256.
     - high
     - s_out and f_out run on metal4 over the flip-flops, which stand 1 um clear of
       the stop driver, and D0 puts the stop edge at least the start flip-flop's
       capture behind the start edge at code 0 at every corner.
     - The reference bench at typical, slow and fast (converter notes, Reference bench):
       ports and arrivals agree within the 0.1 ps bracket of each boundary; the
       D0 bound has tool tests (front-bound-capture-*).
   * - 3
     - Read 250 ps after its clock edge, the master-slave flip-flop was still between
       20% and 80% of vdd over 1.3 to 1.6 ps of sample time at typical and 9 to 14 ps
       at slow, so the bench decided reads against vdd/2 instead of the plan's
       bracket rule (first review, finding 6).
     - medium
     - The bench reads the flip-flops 2 ns after the sample edge and holds the
       bracket rule with the 20% to 80% band.
     - Tool test reference-product-band, and the reference bench closing every
       bracket at the three corners.
   * - 4
     - The reference chain's bit 9 read 9% longer than predicted at slow (249.1
       against 227.7 ps), which left 1 ps of a predicted 25 ps overlap with bits 0 to
       8 at the carry into it.
     - medium
     - `size tdc` predicts each code through the D0 front inverter as well, raises
       the fine unit target to 0.85 ps and holds each coarse bit 12% shorter than
       the bits under it at every corner.
     - Tool tests front-carry-* and front-bound-carry-*; the reference bench reads
       the least overlap as 12.1%, 11.1% and 12.3% at typical, slow and fast.
   * - 5
     - The reference chain's delays at the chain inputs differ between the two
       calibration modes: at typical the full code reads 331.2 ps in VC calibration
       mode against 345.9 ps in RDC calibration mode, because the start branch moves
       with the code by up to 22 ps in VC mode (where both branches switch close
       together) against 7 ps in RDC mode. A calibration that measures the codes in
       RDC calibration mode and applies them in VC calibration mode misplaces the
       targets by up to 15 ps.
     - high
     - The start branch's move was capacitive: the interleaved drawing held 13.5 fF
       between start and stop nets. The branches are now drawn apart (stop branch
       beside the reference chain's output, start branch behind the replica), d0b
       stays in the stop branch, the replica has an input driver of its own, and
       s_out and f_out run on metal4 over a metal3 plate at vss with a metal4 vss
       line between them. D0 keeps the stop edge at least the stage's slow delay
       behind the start edge in RDC calibration mode, because with D0 at the offset
       bound alone the two modes differed by 1.6 ps at slow.
     - The mode bench in `make size-check` (bound 1 ps on the modes' difference and
       on the start branch's move, with tests in tool/tests/mode.test). On the
       drawing of commit bdd2d0d: 0.40 and 0.51 ps at typical, 0.74 and 0.86 ps at
       slow.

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
       sizing report in `make size-check`, and `make bench`. The converter notes give the
       figures.

Conditions of use
-----------------

.. list-table::
   :header-rows: 1
   :widths: 36 8 28 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The notes omitted code-line drive, 16-stage q time, clear and pin pulse widths,
       sample_clk's low time, power-up clear and recalibration after supply or
       temperature moves.
     - high
     - Stated in the converter and start unit notes.
     - No bench runs these cases.
