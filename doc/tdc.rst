Vernier stage
=============

The converter is a strip of 16 Vernier stages. Each stage delays the start edge
through a slow pair of inverters and the stop edge through a fast pair, and a
cross-coupled NAND sampler decides which edge arrived first at the stage output. The
fast pair carries a 6-bit bank of switched nmos gate loads on its inner node, which
falls during a conversion, and the slow pair a fixed nmos gate load on its inner
node. Sizes come from `tool/vernier size tdc`, which writes design/tdc.params, and
`tool/vernier schematics` writes them into the xschem schematics. The Magic generator
reads the same params file.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - s_in, s_out
     - in, out
     - slow chain (start edge); s_out of one stage abuts s_in of the next
   * - f_in, f_out
     - in, out
     - fast chain (stop edge)
   * - trimb0 .. trimb5
     - in
     - trim lines; a low line switches its load in
   * - q
     - out
     - high while the start edge is ahead at the stage output
   * - vdd, vss
     - supply
     - rails along the top and bottom edges

Layout
------

The stage is one n row and one p row between the vss rail (bottom) and the vdd rail
(top), with a routing channel between them. The row heights follow the widest device
of each kind. Every transistor is placed from the kit's Magic device generator
(sg13_lv_nmos and sg13_lv_pmos, without gate contacts or vias), and the generator
draws the gate pads, straps and wiring around them, for any channel length. Both
chains run left to right on two metal2 tracks in the channel, the fast chain on the
lower one. The column order is S1 F1, trim bank and slow load, S2 F2, sampler. Each
chain's gate pad sits at a fixed distance from its drain, so a stage's s_in plus
s_out equals its f_in plus f_out whatever the lengths.

The trim fingers and the slow-load fingers stand on the floor above the vss rail in
columns, each device's drains and sources joined on a metal1 bar at its foot and
dropped in metal2 to its pin on the bottom edge (vss for the load). They may rise
only 0.44 um above the n row, because the kit's deck keeps n diffusion 1 um from an
nwell that holds a tap (NBL.e), which Magic's own rules do not check. q leaves on
metal2 at the top edge. The generator writes the length and width of every chain
wire to build/layout/vernier_stage.wires, and `make build/gds/vernier_strip.gds`
draws 16 abutted copies as one cell for a DRC of the abutment.

Sizing
------

Delay model
~~~~~~~~~~~

`tool/vernier characterise` runs short ngspice decks at each corner of the
specification, and `fit` writes one model per corner. An inverter output edge driven
by a device of width W against one of width Wo has the step delay

    D = W (W/Wb)^e,   t0 = tau * C/D + p + q * Wo/D,   t = sqrt(t0^2 + k1 * t0 * s + k2 * s^2)

where C is the load in fF, s the input slew and Wb the width of the same device in
the basis inverter (0.5/1.0 um). The exponent e (about 0.1 for the nmos, near zero for
the pmos) is there because a wide nmos pulls harder per um than a narrow one. The
slew is taken as twice the time from 50% to 80%, which equals the 20% to 80% time of
a ramp but follows the part of the edge that sets the next delay. The inputs in the
characterisation come from two inverters sized to the device under test, so that
they have the shape of a real edge. Loads are capacitances measured by charge over
the delay window (start to 50%), separately for each edge. An nmos gate load is
fitted as a * W * L + b * W + c * W/NG with its channel at vss (switched in) or at
vdd (switched out).

Inverters are fitted separately at L 0.13, 0.2, 0.27 and 0.35 um. A longer inverter
is run on a lighter grid (fanouts of 1, 3 and 8, five input shapes) with its launch
spaced out by (L/0.13)^1.5. Between two fitted lengths the delay and slew are
interpolated on logarithmic scales, since the delay goes roughly as a power of L,
and the input capacitance linearly.

Two model sets are kept. model/*.tcl is fitted on devices as the schematic netlist
gives them, and `make test` checks it against stage decks at tt, ss and ff, one of
them with a slow chain at L 0.23, between two fitted lengths. model/extracted/*.tcl
is fitted with the kit's post-layout switch (pre_layout=0), which Magic's extracted
netlist sets on every device and which removes about 20 nm of channel and 9 nm of
overlap from the gate charge. `size tdc` uses the extracted set, because the stage
is judged after extraction.

The chain wiring is read per net from Magic's extracted netlist of the drawn stage
(build/extracted/vernier_stage.spice, from `signoff extract`). A capacitor between
two chain nets counts half on each, because both edges fall together in the bench
and pass each other during a conversion. An estimate from the wire report alone
(`size tdc --wires`) counts area and edge capacitance to substrate and reached only
about half of Magic's figure on the first layout, because it leaves out coupling to
the neighbouring trim strips and the overlaps, so it serves only before a layout
exists.

Energy model
~~~~~~~~~~~~

A conversion and its reset charge every chain node of a stage once from the supply.
The charge of a node is its load's capacitance over the whole swing (a third window
in the capacitance runs, from the start of the ramp to 150 ps past its end) times
vdd, plus the charge its inverter draws for itself: its drain, its overlap and its
short-circuit current. The inverter runs measure that share from the device's own
supply over one rise and fall of its output, less the charge of its linear load, and
fit it as

    Q = Wn (n + n_s * s) + Wp (p + p_s * s)

with s the mean of the two input slews, at each fitted length. Behind a heavy load
this share is small, so its fit is judged against the whole charge, which it
follows within 1.5 to 3.2% rms. The sampler adds one NAND output and the inverter after
it. Where the edge that arrives first also falls first, the sampler flips during the
reset (second review, case 2) and its NAND and output inverter switch a second time,
which is counted too. On the 32-device stage with every bit out at typical, a stage
near the end of the strip drew 0.167 pJ and one near its start 0.148 pJ, where the
flip is not yet complete, and at code 20, where the stop edge no longer falls first,
every stage drew 0.161 pJ. The strip's energy is 16 times the stage's, times vdd.

Stage figures
~~~~~~~~~~~~~

The slow and fast delays ts and tf are those of the middle stage of three, as in the
stage bench. The raw LSB is ts - tf with every trim bit out. The mean trim unit is

    u = (tf(all bits in) - tf(all out)) / (2^B - 1)

and the largest step is the largest change of tf between adjacent codes, built from
the step of each bit. The stage before the measured one keeps every bit out, as in the
bench. The calibrated code of a corner is round((ts - tf - 11 ps) / u), the code that
brings the raw LSB down to 11 ps, and the calibrated energy is the strip's at that
code. The span is 16 times ts. The pulse loss of a stage at full trim is the trim's
delay on the falling trim node (a rising launch) less its delay on the rising one.

The trim length is bisected with the narrowest unit finger (0.3 um, the narrowest
that takes a contact) and a wider one only where the longest characterised length
falls short of the unit, because the longer channel that a narrow finger needs
gives the most switched capacitance for its idle load. Trim bit b is as few fingers
as keep each at most 2.4 um wide, the tallest the n area takes: one finger for bits 0 to 3, two for bit 4 and four for bit 5 with a
0.3 um unit. Each finger's width is solved from the gate-load model for 2^b units of
switched capacitance on a 10 nm grid. Every finger is a device of its own after
extraction, so this keeps the stage at 32 devices or fewer.

The sigma of ts - tf is scaled from a 30-seed mismatch sample of the drawn stage,
run on its extracted netlist with wiring at every fitted corner. For the sizes being
tried, each chain's sigma is scaled in proportion to its predicted delay and to
1/sqrt(W L) of its inverter, the two chains independent.

Bounds
~~~~~~

The models cover the three locked corners and two crossings (tool/crossings.toml):
slow and cold (ss, 1.08 V, -40 C) and fast and hot at low supply (ff, 1.08 V,
125 C). The slowest and fastest corners are picked among the locked ones from the
fitted fanout-of-four delay. Every bound is checked on the predicted figures, and
`size tdc` fails without writing when one is missed.

- Raw LSB at least 11 ps + 4 sigma at every corner, the crossings included, so that
  every stage can be trimmed down to the calibrated LSB over the whole supply and
  temperature range. The slow chain's delay is bisected for 10% over the bound at
  the corner with the least margin, which covers the model error on the raw LSB.
- Mean unit at the slowest corner between 1.1 and 1.35 ps, and no single step above
  1.6 ps, which leaves the 2 ps trim_step limit for mismatch and gives the largest
  range for the bit count. The trim length is bisected for a unit of 1.225 ps, the
  middle of the window.
- Range at least LSB - 11 + 4 sigma at every corner, the crossings included.
- The trim_lsb_removed fault must be caught: with bit 0's load removed, the largest
  step at the slowest corner (two units) must exceed the 2 ps limit of trim_step.
- The calibrated energy of 16 stages at most 3.5 pJ at every corner.
- The span of 16 slow stages at most 3.5 ns at the slowest corner.
- At most 32 devices in the extracted stage.

Candidates
~~~~~~~~~~

Chain inverters are tried as multiples of a 1.0/2.0 um inverter (slow 0.75 to 1.5,
fast 1 to 2), with 5 and 6 bits, and with the slow chain's extra delay bought in two
ways: by the slow chain's channel length, bisected on a 10 nm grid, or by a gate load
on s_mid at L 0.35 with both chains at L 0.13. The candidate of least calibrated
energy among those that meet every bound is written, and the report lists every
candidate with its energy, span and the first bound it missed.

A longer slow channel buys delay for less energy, but its delay falls faster than
the fast chain's when cold. A first layout with a 1.0/2.0 um slow chain at L 0.23 and
no load gave a mean ts - tf of -0.1 ps at slow and cold against 26 ps at slow, in the
30-seed sample of its extracted netlist. With the raw LSB held at both crossings,
every length candidate misses the range at fast and hot or the raw LSB at slow and
cold, and the load is kept. At L 0.35 the load switches about 2.8 times the
capacitance per um of one at L 0.13, so it takes two fingers.

The schematic holds the slow load, so `tool/vernier schematics` refuses a params
file without one. The layout draws either.

Results
-------

The committed stage has a 0.75/1.5 um slow inverter and a 1.5/3.0 um fast inverter,
both at L 0.13, a 4.3 um slow load in two fingers at L 0.35, and a 6-bit bank at
L 0.29 of fingers 0.3, 0.6, 1.2 and 2.4 um (bits 0 to 3), two of 2.4 um (bit 4) and
four of 2.4 um (bit 5). The cell is 20.53 x 8.28 um (170 um2), and the extracted
stage holds 32 devices. Only the candidate with these chains and 6 bits met every
bound; the report lists the others (build/rebuilt/size_tdc.txt). The least margins
are on the calibrated energy at fast (3.47 against 3.5 pJ), the span at slow
(3.34 against 3.5 ns) and the raw LSB at slow and cold (42.5 against 37.2 ps).

Sizing, drawing, extraction and a new mismatch sample were repeated until the
params file reproduced itself (a slow load of 4.2, 4.3 and 4.3 um in the last three
rounds). The sample of the committed stage (`tool/vernier characterise
--devices extracted --only sigma`, 30 seeds) gave a sigma of ts - tf of 2.90 ps at
typical, 5.21 ps at slow, 1.72 ps at fast, 6.13 ps at slow and cold and 3.02 ps at
fast and hot. `size tdc` takes the two chains as independent and uses 3.00, 5.49,
1.77, 6.54 and 3.17 ps, 3 to 7% more.

The tables compare the sizing report with the stage bench and the strip bench on the
extracted layout (`make -j6 size-check`, run on 2026-12-22 on the committed sizes).
The mean unit is the sum of the six bit steps for a falling trim node divided by 63.

.. list-table::
   :header-rows: 1

   * - Corner
     - Raw LSB predicted
     - Raw LSB extracted
     - Error
     - Mean unit predicted
     - Mean unit extracted
     - Error
   * - typical
     - 32.7 ps
     - 32.0 ps
     - +2.1%
     - 0.832 ps
     - 0.862 ps
     - -3.4%
   * - slow
     - 47.6 ps
     - 46.6 ps
     - +2.1%
     - 1.229 ps
     - 1.271 ps
     - -3.3%
   * - fast
     - 23.8 ps
     - 23.6 ps
     - +0.7%
     - 0.614 ps
     - 0.638 ps
     - -3.7%

The strip bench (benches/strip.sp) strings 16 extracted stages behind the stage
bench's driver on a supply of their own, and integrates its current over one
conversion and its reset with every bit out, with every bit in, and at the code
that brings its own middle stage's raw LSB down to 11 ps. Energies are in pJ, with
the predicted figure first.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bits out
     - Calibrated (code)
     - Bits in
     - Span
   * - typical
     - 2.54 / 2.61
     - 2.82 (26) / 2.65 (25)
     - 3.21 / 3.24
     - 2.11 / 2.19 ns
   * - slow
     - 2.02 / 2.06
     - 2.25 (30) / 2.11 (29)
     - 2.50 / 2.51
     - 3.34 / 3.46 ns
   * - fast
     - 3.16 / 3.26
     - 3.47 (21) / 3.37 (20)
     - 4.10 / 4.14
     - 1.43 / 1.49 ns

Every figure is within 7% of the bench, and `make size-check` fails above 15%. The
calibrated energy reads high because the sizing counts a sampler flip in every
stage, while at the calibrated code the stop edge falls first by only 2 to 6 ps a
stage (predicted), so that the first stages of the strip, whose falling edges are
still close, do not finish it. The model reads both stage delays 2 to 4% low. Against the first drawn stage
(3.11 to 5.82 pJ, 4.59 ns at slow, 103 devices) the strip now takes 3.37 pJ at fast
in the calibrated state and spans 3.46 ns at slow. The span leaves 1% below 3.5 ns.

`make bench` runs one 10 ns transient of the strip on the extracted stage at
typical (512 devices and 6,944 parasitic elements): 29.7 s of one core on
2026-12-22, against about 400 s for the first drawn stage. The pulse loss at full
trim is 13.6 ps a stage at fast and 29.8 ps at slow, predicted, or 0.48 ns over 16
stages at slow, which the calibration clock's high time must cover.

The crossings notes give the stage and strip benches at slow and cold and at fast and
hot.

Start unit
==========

The start unit feeds the two chains. In normal mode it passes `start` to the slow
chain and `stop` to the fast chain and holds each chain input high from its rising
edge until `clear`. In the calibration modes it sends `cal_edge` down both branches,
through the reference delay chain (RDC) in the stop branch and through a replica of
the RDC's zero-code path in the start branch, so that the input time is
R(code) - R(0) plus a small fixed offset. Two flip-flops sample both chain inputs on
`sample_clk`, so that the RDC's delays can be measured from the ports (In Situ
Delay-Slack Monitor, section "TDC Calibration": statistical sampling provides
relative delay measurements). Trim codes hold the LSB only near the supply and
temperature at which they were found: codes found at 27 C and 1.2 V leave it over the
specification's 12 ps at 1.08 V, so the converter is calibrated again whenever the
supply or the temperature moves.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - start, stop
     - in
     - data and clock edges, normal mode
   * - cal, rdc_cal
     - in
     - mode select (table below)
   * - cal_edge
     - in
     - periodic calibration clock
   * - sample_clk
     - in
     - clock of the two flip-flops, asynchronous to cal_edge
   * - clear
     - in
     - high to release the hold latches
   * - rdc_in, rdc_out
     - out, in
     - to and from the RDC
   * - s_out, f_out
     - out
     - slow and fast chain inputs of stage 0
   * - cal_start_q, cal_stop_q
     - out
     - the flip-flops' samples of s_out and f_out
   * - vdd, vss
     - supply
     - rails along the top and bottom edges

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - cal
     - rdc_cal
     - Chain inputs
   * - normal
     - 0
     - 0
     - `start` and `stop`, each held high from its rising edge until `clear`
   * - VC calibration
     - 1
     - 0
     - `cal_edge` through the replica and the RDC
   * - RDC calibration
     - 1
     - 1
     - as VC calibration, with the stop branch late by D0

Circuit
-------

Each branch has an input inverter, a NOR2 that masks the pin while `cal` is high, a
hold latch of two NOR3 gates and a driver into its chain. The latch output qb falls
with the first rising input and is held low by its partner q until `clear` or `cal`
resets q, so a chain input that has risen stays high whatever its pin does
afterwards. `start` and `stop` must stay high until the hold latch has set (the hold
bench holds them 1.5 ns); a 200 ps pulse is lost at slow. With `cal` high q is held
low, the latch is transparent and the chain input follows the calibration path. The
drivers are half the size of the first inverter of their chain.

`cal_edge` enters through a NAND2 with `cal`, so the RDC and the replica hold still
in normal mode. The RDC and the replica each have an inverter of their own behind it:
with one inverter on both, the RDC's first cell, whose load follows the code, moved
the replica's edge, and s_out arrived 1.2 to 1.6 ps early with bits 0 to 5 in. The
replica repeats the RDC's five
cells with the same inverters, and each of its nodes carries the idle width of the
RDC's loads on the same node, at the same length, in as few fingers as fit. Only
the total width counts, because every finger is a device of its own after
extraction.

Behind the RDC and the replica each branch has a pair of inverters with gate loads
on its inner node. The stop branch's load D0 is switched in by `rdc_cal` (its line is
the inverse of `rdc_cal`). The start branch carries the idle twin of D0 and a small
bias load that is always in, so that in both calibration modes the start edge is a
little late.

The flip-flops are sense-amplifier flip-flops that sample on the rising edge of
`sample_clk` (schematic sample_ff, ports d, clk, q, vdd, vss). Each one contains:

- an input inverter of ff_wn/ff_wp, which gives the chain input one fixed gate load,
  and a second inverter, so that the input pair sees db and its inverse dbb;
- a StrongARM latch: a clocked tail nmos, the input pair on dbb and db, cross-coupled
  nmos and pmos pairs on the outputs sb and rb, pmos precharge of both outputs and of
  both inner nodes xs and xr, and an nmos between the inner nodes gated by
  `sample_clk`;
- an SR latch of two NAND2 gates, which holds the decision while `sample_clk` is low
  and drives q.

Every device is a single finger, 24 in each flip-flop, and the extracted start unit
holds 175 devices. The sizes are in design/tdc.params (sa_inv_wn/wp for the second
inverter, sa_wn for every nmos of the latch, sa_xp_w for the cross-coupled pmos,
sa_pre_w for the four precharge pmos); the NAND2 gates have the start unit's
gate_wn/gate_wp. While `sample_clk` is low the latch is precharged, so a decision
keeps no memory of the last one and only the two input inverters follow the chain
input. `sample_clk` must stay low long enough for the latch to precharge: after only
0.5 ns low at slow the flip-flop repeats its last decision.

The nmos between the inner nodes was added after a measurement. Without it, on the
schematic at typical, a sample edge that came while d was switching left the latch
undecided for over 1 ns: the input nmos of the losing side turned off as db and dbb
crossed, its inner node floated at 0.44 V and its output stayed at 0.58 V with no
path to pull it down. With the shorting nmos both sides keep a path to the tail. The
SR latch is made of NAND2 gates because they are not ratioed and reuse the start
unit's NAND2 gate in the layout. Cross-coupled inverters set by two pmos were not
drawn or simulated.

In the layout each flip-flop is, from the left, its two inverters, the input pair
over the inner nodes' precharge, the cross-coupled pair with the shorting nmos, the
tail under the outputs' precharge, and the two NAND2 gates. The latch's nmos share
diffusion, and sb, rb, xs and xr each stand in both rows of one column, so that one
metal1 strip spans the channel. The three clock pads sit on the level that
`sample_clk` takes on metal3.

We measure the time constant with `tool/vernier regen` (signoff bench regen) on the
extracted start unit, with the extracted reference chain at code 0 and one extracted
stage on the chain inputs, in normal mode. For each flip-flop a start or stop pin edge
drives its chain input, the `sample_clk` edge is bisected to the flip-flop's boundary
to 5 fs, and the clock-to-q delay (q crossing vdd/2 after the 50% point of the clock
edge) is taken 1 ps and 0.1 ps after the boundary, on the side where q rises. The
time constant is their difference over ln 10. The bench fails on a first bracket that
never changes, a bracket still open after 20 halvings, an unresolved read 2 ns after a
sample edge, a missing measure and a time constant over 30 ps. Its tests are
regen-* in the tool's suite.

Figures of the regen bench on the drawing of commit ba4fb33 (typical and slow run on
commit a9d14ff, the others on commit 43f4510, each with 2 ngspice workers):

.. list-table::
   :header-rows: 1

   * - Corner
     - Command
     - Start tau
     - Stop tau
     - Start capture
   * - typical
     - `signoff sim signoff/tdc.toml regen --corner typical`
     - 37.2 ps
     - 35.6 ps
     - -1.9 ps
   * - slow
     - `signoff sim signoff/tdc.toml regen --corner slow`
     - 63.7 ps
     - 63.5 ps
     - 6.3 ps
   * - fast
     - `signoff sim signoff/tdc.toml regen --corner fast`
     - 21.4 ps
     - 21.4 ps
     - -5.9 ps
   * - slow and cold
     - `signoff sim signoff/tdc.toml regen --corner slow --at temp=-40`
     - 139.8 ps
     - 139.2 ps
     - 6.2 ps
   * - fast and hot
     - `signoff sim signoff/tdc.toml regen --corner fast --at temp=125 --at vdd=1.08`
     - 33.9 ps
     - 36.8 ps
     - -4.6 ps

As a hand check, the start flip-flop at typical reads 300.90 ps 1 ps after its
boundary and 386.57 ps 0.1 ps after it, and (386.57 - 300.90) / 2.3026 = 37.2 ps.

The plan's 30 ps at slow is missed at every corner but fast, and the bench fails there.
A CMOS latch cannot regenerate faster than its two inverters do at their switching
point, and with these devices that is slow: two bare cross-coupled inverters with no
load, released 0.1, 1 and 10 mV apart on their schematic (outside the tool), have a
time constant of 25.7 ps at typical, 46.7 ps at slow (1.0/1.0 um) and 43.5 ps at slow
(2.0/2.0 um), 115.7 ps at slow and cold and 14.5 ps at fast. Wider latch devices
buy little, because they load themselves. What the time constant is for still holds:
a read 2 ns after the sample edge resolves every input more than about 0.1 fs from
the boundary at slow and cold (711 ps at 1 ps, 1033 ps at 0.1 ps, about 1130 ps at
0.05 ps, where the reference bench re-probes an unresolved read), against 61% of vdd
left by the master-slave flip-flop there. The old flip-flop resolved at about 170 ps
per tenfold step at typical (a time constant near 74 ps), twice the new one's.

q is read through a NAND2 whose switching point lies a little above the latch's own
at slow, so near the boundary q starts to rise a few ps before the latch has
resolved. On the schematic the time constant read at q is 31.6 ps at typical and
53.5 ps at slow, and the one read at the latch outputs (sb and rb 60% of vdd apart)
35 and 60 ps; the bench's figures are therefore about 10% under the latch's own.

The flip-flop's capture, the time from its input's crossing to its boundary, is the
difference of two times of about 60 ps at typical: db and dbb cross 58.0 ps after
s_out, and the latch decides 59.9 ps after the sample edge, so the boundary lies
1.9 ps before s_out's crossing (start flip-flop, bisected by the regen bench on the
drawing of commit ba4fb33). `size tdc` estimates the crossing as the input inverter's
delay plus half the second inverter's, with the chain input's slew from its driver,
and the decision as the fall of an inner node through the tail and an input nmos in
series plus half the fall of an output through three nmos in series, with the
wiring of the extracted start unit. It predicts 48.1 and 52.2 ps, 17% and 13% short,
and a capture of -4.1 ps against the bisected -1.9 ps. The error is 2.2 ps, over the
15% of the capture that we aimed for, because the capture is so small. D0 must put
the stop edge at least the capture less the offset behind the start edge, and with a
capture near zero that bound no longer sets D0; the offset and its sigma do.

Layout
~~~~~~

The start unit is one row of the stage's height with the same rails, so that the
converter can abut it, the reference chain and the strip of stages in one row. From
the left:

- the NAND, the inverter that drives rdc_in and the replica's own input inverter;
- the rdc_cal inverter and the stop branch, next to the RDC's output: D0 front with
  D0 on x_f, D0 back with D0 on e_f, input inverter, mask NOR2, the two latch NOR3
  gates and the driver;
- the replica of the RDC's zero-code path (its five cells, loads tied to vdd);
- the start branch in the same order, with the idle twins and the bias load;
- the start and the stop flip-flop.

The two branches stand apart, so that no start net runs beside a stop net. The first
drawing interleaved them part by part, and 13.5 fF between start and stop nets moved
R(code) - R(0) by up to 22 ps between the calibration modes (design review, "Review
of the drawn start unit", finding 14). d0b, which the D0 loads kick with every stop
edge, stays inside the stop branch, and rep_in is the only net that crosses it, long
before the stop edge arrives there.

Wiring between parts runs on metal2 levels 0.51 um apart, chosen by a small router
in the generator, with metal3 where no metal2 level is free. s_out and f_out run on
metal4 from their drivers to the right edge and come down to metal2 at their pins and
just inside the edge. Under them lies metal3 at vss: three levels tall under f_out
from the stop driver on, and on to y_a under both from the start driver on, with a
window at each landing. A metal4 line at vss runs between the two outputs over the
flip-flops, on vias to the plate, and the plate drops to the vss rail on metal2 in
the gap before the flip-flops. The residue between the two branches is 0.17 fF from
f_out to s_out, which the extraction places at the two output pins. cal, clear and
sample_clk run on metal3 along the cell and are labelled there; rdc_in and rdc_out
are on the left edge at the reference chain's heights, s_out and f_out on the right
edge at the stage's s_in and f_in tracks, start, stop, cal_edge and rdc_cal on the
bottom edge and the flip-flop outputs on the top edge. The generator prints the level
and length of every routed net to its log.

The cell is 168.3 x 8.28 um (1393 um2) with 207 extracted devices (the drawing of
commit bdd2d0d). That is over our bound of 150 devices (miss:start-unit-devices): 31
of them are the replica's load fingers, 48 the two flip-flops and 48 the D0 loads
and their idle twins. The cell is over the plan's 1,000 um2 for the start unit, and
with the reference chain (407 um2) inside the 3,000 um2 the plan gives the two.

Offsets, D0 and the bias
~~~~~~~~~~~~~~~~~~~~~~~~

The RDC and the replica are long paths (about 630 ps at slow), so their mismatch
sets the spread of the offset between the branches. `size tdc` estimates its sigma
by giving each inverter of both branches the fast chain's relative spread from the
mismatch sample of the drawn stage, per inverter and scaled by 1/sqrt(W L) of its
nmos, and adds each flip-flop as one inverter of its size.

Stage 0's boundary at code 0, T0, is the stage's raw LSB less the offset of the stop
branch against the start branch. Where the offset spread exceeds the raw LSB, a
mismatch sample could put stage 0's boundary below code 0, and the calibration
could not bracket it (first review, finding 1). The bias load is therefore sized
so that T0 clears 4 sigma at every fitted corner.

D0 makes the stop branch late on both edges in RDC calibration mode, so that the
count of (start high, stop low) pairs is linear in the code (review of the changed
plan, finding 10). It is sized to clear the offset, which includes the bias, and
4 sigma of it at every fitted corner on both edges, with a 10% margin, and also to put
the stop edge at code 0 at least the start flip-flop's capture behind the start edge.
In an intermediate drawing (twins apart, f_out still on metal2) the stop edge came
88 ps behind the start edge at typical, against a capture of about 91 ps, and its
coupling into the start flip-flop moved that flip-flop's boundary by 2 ps between
codes 0 and 256, so the ports read the RDC short; with 25 fF added on x_f, which put
the edge 155 ps behind, the move was 0.6 ps (both bisected outside the tool with a
1 ns read). With the master-slave flip-flop the capture set D0 at every corner (178
ps on the rising edge at typical, where the offset needed 79 ps). The sense-amplifier
flip-flop's capture is a few ps. Sized on the offset and its 4 sigma alone, D0 fell
to 5 and 4 fingers (about 75 ps at typical), the stop edge then passed stage 0 close
behind the start edge in RDC calibration mode too, and the mode bench read the two
modes 0.95 ps apart at typical and 1.60 ps at slow (commit f98d65c). `size tdc`
therefore also holds D0 at the stage's slow delay less the offset at every fitted
corner, so that in RDC calibration mode the stop edge enters stage 0 only after the
start edge has left it. That sets D0 at every corner now (186 ps on the rising edge
at typical), at 13 and 11 fingers. The bound has no row of its own in the sizing
report yet.

Timing of q and clear
---------------------

In normal mode q is valid from the stop edge plus the start unit's delay, the chain
delay to the last stage that decides and that sampler's resolution, until `clear` is
asserted. `clear` resets both hold latches once it has been high for a few gate
delays, and the chains then fall on their own. The next conversion must wait until
both falling edges have left the last stage and every sampler has reset.

The hold bench (benches/hold.sp) drives the extracted start unit, the reference chain
at code 0 on a supply of its own and three extracted stages in normal mode with an
input time of 80 ps, and prints:

- the start unit's supply energy for one conversion and its reset;
- the time from the stop pin's rising edge until the last of the three q outputs is
  past 80% or under 20% of vdd and stays there;
- the shortest `clear` pulse, bisected to 1 ps, after which both chain inputs stay
  low and a second conversion gives the first one's q;
- the time from `clear` until both falling edges have left the third stage and every
  q is low;
- each q before and after the inputs fall, in both orders, 1.4 ns apart and 1.4 ns
  before `clear` (stop first, then start first), with the input time moved per corner
  so that the code is 1 1 0.

Figures of the hold bench from `make -j3 hold` on commit 60ced2c (2026-12-23):

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Start unit energy, conversion and reset
     - 0.281 pJ
     - 0.226 pJ
     - 0.346 pJ
   * - Stop edge to valid q (three stages)
     - 526 ps
     - 662 ps
     - 414 ps
   * - Shortest clear pulse (10 ps edges)
     - 96 ps
     - 155 ps
     - 64 ps
   * - Clear to idle (three stages)
     - 644 ps
     - 1014 ps
     - 481 ps
   * - q kept through both orders of falling inputs, all low after clear
     - yes
     - yes
     - yes

For the datasheet at the slow corner: q is valid 662 ps after the stop edge with three
stages. With 16 calibrated stages q is not yet valid 2.8 ns after the stop edge,
because each further stage adds its fast-chain delay at its calibrated code, only one
LSB short of the slow stage's delay (208.9 ps predicted at slow); the time grows where
an input lies close to a stage's boundary, because that sampler resolves slowly. A
`clear` pulse of 155 ps with 10 ps edges at the pin releases the latches at slow. The
pin carries a long metal3 line, so from a kit sg13g2_buf_2 its edges are slow and a
pulse of 200 ps at the pin still leaves the latches set. The next conversion must
wait until both falling edges have left the last stage: 1014 ps with three stages,
about 3.7 ns with 16, adding the slow stage's delay for each further stage.

The sizing report's energy of the start unit reads 19 to 20% under the hold bench at
every corner (0.227, 0.183 and 0.278 pJ predicted), because it takes each NOR gate as
an inverter and leaves out the inner nodes of its stacks. `make size-check` holds
that comparison within a limit of its own, 35%, which still catches a factor of two.
At 0.35 pJ at fast the start unit is inside the 0.7 pJ it shares with the reference
chain, which holds still in normal mode.

Sampling
--------

Over N samples at random phases of `cal_edge`, the fraction p of (start high, stop
low) pairs gives

    p Tcal = max(D0 + R(code) - R(0) + d, 0) + max(-(D0 + Rf(code) - Rf(0) + df), 0)

where Tcal is the period of `cal_edge`, d and df the offsets of the flip-flops and
branches on the rising and falling edges, and Rf the RDC's falling-edge delay. With
D0 beyond both offsets only the first term remains, and the difference of two codes
gives R(code) - R(0). The count is binomial, so

    sigma(p Tcal) = Tcal sqrt(p (1 - p) / N)

and a difference of two codes carries the spread of both. For a wanted sigma s of one
reading, N = p (1 - p) (Tcal / s)^2. With a 10 ns `cal_edge` period and p Tcal near
70 ps (D0 and the offset at code 0), p is 0.007 and a sigma of 0.1 ps takes about
70 million samples (0.007 x 0.993 x 10^10); a full-code reading near 300 ps needs
about 4 times as many for the same sigma.

Mode bench
----------

The RDC codes are measured in RDC calibration mode and used in VC calibration mode,
so R(code) - R(0) must read the same in both modes over the codes that place the
window's targets. The start branch's arrival must also stay put while the code
changes and, in normal mode, while the stop edge moves over the window, or the
transfer bends with the input time.

`tool/vernier mode` (the bench mode, `make mode`) runs the cells of the reference
bench: the extracted start unit, the extracted RDC and one extracted stage as load,
from the same deck template and workers, one transient per code. Each run stops once
both chain inputs are past 90% of vdd. It reads the rising-edge arrivals at s_out and
f_out and takes R(code) as f_out's arrival less s_out's. The runs are:

- RDC calibration mode at code 0 and every single bit, and VC calibration mode at
  code 0, which define the window and place the targets;
- VC calibration mode at every single bit inside the limit below;
- both calibration modes at the 16 target codes;
- normal mode (cal and rdc_cal low, RDC at code 0, clear high at the operating point
  and released 60 ps before the start pin rises), with the start pin's edge fixed and
  the stop pin's edge swept from the start pin's time to the limit in equal steps of
  at most 10 ps.

The window is defined from the arrivals. The branches' offset o is s_out's arrival
less f_out's at code 0 in VC mode, or zero where that is negative, and it puts stage
0's boundary near code 0. Target k (k = 0 to 15) is o + 10k ps, 10 ps being the middle
of the specification's LSB range, and is placed at the code whose sum of RDC-mode
single-bit delays is nearest (the lower code of a tie). The window ends at o + 150 ps
and the limit is 1.1 times that. A measured code is judged when its RDC-mode
R(code) - R(0) is within the limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Bound
   * - mode_diff_ps, mode_diff_code
     - the largest \|(Rvc(code) - Rvc(0)) - (Rrdc(code) - Rrdc(0))\| over the judged
       codes, and the lowest code where it falls
     - 1 ps
   * - start_move_ps
     - s_out's latest less earliest arrival in VC mode over the judged codes
     - 1 ps
   * - normal_move_ps
     - s_out's latest less earliest arrival over the normal-mode sweep
     - 1 ps
   * - offset_ps, window_end_ps, codes, inputs
     - o, o + 150 ps, the number of codes judged and of normal-mode input times
     - none

A missing arrival, a failed measure, a crossing before the edge that launched it or
after the end of its run, and a sweep that does not cover the limit fail the bench.
The bench does not judge its figures. `make size-check` runs it at the three corners,
and `tool/check_mode.tcl` holds each of the three bounded figures at every corner and
fails on a missing or garbled figure. The tool tests in tool/tests/mode.test hold the
figures against a fake chain, with a hand calculation of mode_diff and start_move from
four arrivals, the worst-code pick in both orders and the bounds just inside and just
past, and run each mode once on the schematic netlists.

A run takes about 1.7 s of one core at typical, and the time step is at most 5 ps, as
in the reference bench. Re-run outside the tool on the first 12 runs at typical,
R(code) - R(0) moved by at most 0.023 ps up to bit 9 with a 2.5 ps step and by up to
0.25 ps with a 10 ps step, so the step was kept. Typical is then near the 2 minutes
of one core we aimed at, and slow is over it (table below).

Figures of the bench on the redrawn start unit of commit bdd2d0d (`signoff sim
signoff/tdc.toml mode --corner C`, typical and slow side by side with other runs):

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
   * - mode_diff_ps (at code)
     - 0.396 (256)
     - 0.739 (281)
   * - start_move_ps
     - 0.508
     - 0.863
   * - normal_move_ps
     - 0.339
     - 0.534
   * - offset o, window end
     - 47.1, 197.1 ps
     - 72.2, 222.2 ps

Every figure is inside its bound. At fast, CI's `make size-check` on commit 9abf3a4
read 0.274 ps (code 234), 0.321 ps and 0.234 ps, with o at 33.0 ps, and repeated the
typical and slow figures above. The figures below are those of the interleaved drawing, which the
bench was first run on.

Figures of `make -j3 mode` on commit 49fc914 (the drawing of commit 7f50cb8, the
three corners side by side on a shared machine):

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - mode_diff_ps (at code)
     - 14.54 (585)
     - 22.47 (314)
     - 10.49 (772)
   * - start_move_ps
     - 19.04
     - 20.84
     - 15.11
   * - normal_move_ps
     - 8.31
     - 13.22
     - 5.32
   * - offset o, window end
     - 35.1, 185.1 ps
     - 53.0, 203.0 ps
     - 26.4, 176.4 ps
   * - codes judged, normal-mode inputs
     - 27, 22
     - 26, 24
     - 27, 21
   * - runs, simulated time
     - 76, 82.8 ns
     - 77, 127.6 ns
     - 75, 57.5 ns
   * - CPU time
     - 131 s
     - 196 s
     - 104 s

Every figure misses its bound at every corner, so `make size-check` fails on this
drawing. The slow corner run alone took 192 s of CPU, so the times above are not
inflated by the corners running side by side. Two repeated runs agreed within
0.01 ps (the extraction names a few nodes differently from run to run).

Two runs outside `make` show what the bench reads without the layout's coupling, both
at typical. With the 221 capacitors between start-branch and stop-branch nets of the
extracted start unit (11.6 fF in all, the flip-flops counted with their branch) each
moved to vss at both ends, mode_diff read 0.68 ps at code 468, start_move 1.58 ps and
normal_move 0.20 ps. The difference grows with the code's delay, from 0.12 ps at
20 ps to between 0.57 and 0.68 ps above 120 ps. On the schematic netlists (`--header
tests/cases/reference/typical.spice`) the figures were 0.10, 1.61 and 0.28 ps. Without
the coupling s_out still arrives earlier with bits 0 to 5 in, by up to 1.2 ps on the
edited netlist (code 118) and 1.6 ps on the schematic (code 122), while bits 6 to 9
move it by at most 0.4 ps, so start_move misses its bound on both. Bits 0 to 5 load
the RDC's first cell, whose input rdc_in also drives the replica. That is a likely
path, but it was not probed.


Reference delay chain
=====================

The RDC delays the stop branch by a programmable amount in the calibration modes.
It is five cells of two inverters each, and the first inverter of every cell drives
a node that falls during the rising edge, where its switched nmos gate loads act
most. A low line switches a load in, as in the trim bank. The RDC is measured from
the ports by statistical sampling, so it need not be linear, only fine enough: every
delay between code 0 and full code must lie within one step of some code.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in, out
     - in, out
     - rising edge in, delayed rising edge out
   * - rdcb0 .. rdcb9
     - in
     - code lines; a low line switches its bit in
   * - vdd, vss
     - supply
     - rails along the top and bottom edges

Cell 1 has the fast chain's inverters (1.5/3.0 um) and carries bits 0 to 5, binary in
switched capacitance as in the trim bank, with a unit finger of 0.3 um at the length
that `size tdc` bisects for the fine unit. Cells 2 to 5 have 1.0/2.0 um inverters and
carry the coarse bits at L 0.35: bits 6 and 7 on cell 2, bit 8 on cell 3 and bit 9
split over cells 4 and 5, so that no node carries more than about a quarter of the
range. Each coarse bit is a fraction below one of 2^b fine units, so every coarse bit
is smaller than the bits below it add up to, and the delays of all codes overlap
instead of leaving a gap at each coarse carry. The cost is range, which the fraction
is chosen to keep.

Layout
------

The RDC is one row of the stage's height with the same rails. Its nmos stand on the
floor above the vss rail and its pmos hang from the top of the p row, which leaves the
channel between them for pads and wiring. The five cells run left to right, each as
its first inverter, the loads on its inner node, then its second inverter. Every load
finger is a single-finger device of its own; two devices of the same finger count
share a column where both fit, as in the trim bank. Each device's drains and sources
join on a metal1 bar at its foot and drop in metal2 to its rdcb pin on the bottom
edge, and the two halves of bit 9 join along that edge. in and out are metal2 tracks
on the right edge, where the start unit abuts, so the converter's row reads RDC,
start unit, then the 16 stages. A load finger taller than the row's n
room (2.4 um now) would raise the nwell inside the cell and keep the row's level on a
1 um tab at each edge; the generator takes fingers up to 4.4 um.

Sizing
------

`size tdc` sizes the RDC and the start unit after the stage, from the same models.
The delay of a branch is predicted from the inverter that drives both the RDC and
the replica to the chain input, with every load of the code switched in or out and
the wiring of the extracted RDC and start unit. The delay of a code is the RDC's ten
inverters and the D0 front inverter behind them, whose delay follows the slope of
rdc_out. Its bounds are held at every fitted corner, the crossings included:

- Step: the largest gap between neighbours among the delays of all 1024 codes, each
  built from the single-bit delays, at most 1 ps. The fine unit is bisected for
  0.85 ps at the corner of the largest unit (a 10 nm grid of lengths sets how close
  it comes), which leaves room for the model, the wiring and mismatch of the bits.
- Carry: each coarse bit at least 12% shorter than the bits under it together. The
  drawing of commit f8438b5 was sized with no such bound; its bit 9 read 9% longer
  than predicted at slow (249.1 against 227.7 ps, from the reference bench's
  arrivals), which left 1 ps of a predicted 25 ps overlap. The reference bench reads
  the least overlap of the present drawing as 11.1% at slow.
- Range: full code less code 0, at least (T0 + 165 ps) x 1.1, where T0 is stage 0's
  boundary at code 0. The least coarse fraction from 0.5 to 0.95 that holds the range
  with 5% to spare at every corner is kept.
- T0 at least 4 sigma of the branches' offset, and D0 at least the offset plus
  4 sigma and at least the start flip-flop's capture less the offset, on both edges
  (section Start unit).
- The energy of the RDC and the start unit in one normal-mode conversion at most
  0.7 pJ.

The tool prints the delay at code 0, the fine unit, the step, the range and T0 at
every corner, the single-bit delays at the slowest corner, and the offset, its sigma
and D0 on each edge beside the energy.

Reference bench
---------------

`tool/vernier reference` (`make reference`) runs the extracted start unit and RDC in
RDC calibration mode with one extracted stage on the chain inputs. For code 0, every
single bit and the full code it bisects the `sample_clk` edge to 0.1 ps for the
boundary of each flip-flop on the rising and the falling edge of `cal_edge`, reading
both flip-flops 2 ns after the sample edge; a read between 20% and 80% of vdd is
accepted only inside a closed 0.1 ps bracket. A read that is unresolved before its
bracket has closed is read again 0.05 ps either side, and where those two reads decide
opposite ways the bracket closes between them; where either stays unresolved, or both
decide alike, the run ends with an error. A code's searches start from code 0's
brackets moved by the change in its arrival times and widen while both reads agree,
so R(code) - R(0) from the ports is the difference of bracket midpoints, each known
to 0.1 ps. It prints R(code) - R(0) from the ports beside the same delay from the
arrival times at the flip-flop inputs and fails where they differ by more than
0.2 ps, and prints the zero-code D0 on each edge and the count of (start high, stop
low) pairs over 100,000 phases of a 14 ns `cal_edge` (seed 1), decided from all four
boundaries of each code. The tool tests (reference-*) hold its search, the
unresolved-read rule and the count, among them the count at a negative offset.
`make reference-check` compares its step and range with the sizing report within
15%; neither runs in CI (13 to 34 minutes of one core a corner). `--mode arrivals`
(the bench reference_arrivals) runs only the arrival runs, 24 a corner, and prints
each bit, the step and the range from the arrival times; `make size-check` compares
those with the sizing report within 15% in CI (about 1 minute of one core a corner).
The full bench shows the ports and the arrivals agree within 0.07 ps, which is what
lets the arrivals stand for the ports there.

Figures of `make reference-bench-typical`, `-slow` and `-fast` on commit 60ced2c
(2026-12-23, the three corners side by side on 8 cores), with the sizing report's
prediction where it has one:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - bit 0, ports / arrivals
     - 0.660 / 0.660 ps
     - 0.929 / 0.929 ps
     - 0.498 / 0.498 ps
   * - bit 9, ports / arrivals
     - 160.19 / 160.19 ps
     - 240.21 / 240.14 ps
     - 116.58 / 116.65 ps
   * - full code, ports / arrivals / count
     - 345.8 / 345.8 / 334.6 ps
     - 517.0 / 517.0 / 521.4 ps
     - 250.9 / 251.0 / 250.0 ps
   * - largest disagreement of ports and arrivals (limit 0.2 ps)
     - 0.000 ps
     - 0.062 ps
     - 0.062 ps
   * - step from the ports, predicted (bound 1 ps at slow)
     - 0.660, 0.625 ps
     - 0.929, 0.901 ps
     - 0.498, 0.466 ps
   * - range from the ports, predicted (fast needs 236.1 ps)
     - 345.8, 331.4 ps
     - 517.0, 494.3 ps
     - 250.9, 242.6 ps
   * - least overlap of a coarse bit with the bits under it (bit 9)
     - 12.1%
     - 11.1%
     - 12.3%
   * - zero-code D0 and offset, rising / falling edge
     - 199.0 / 228.3 ps
     - 296.2 / 356.5 ps
     - 147.7 / 158.7 ps
   * - the same, predicted (D0 plus the offset)
     - 145.6 / 131.5 ps
     - 216.5 / 198.1 ps
     - 106.1 / 96.3 ps
   * - p Tcal at code 0 and its sigma
     - 204.7, 5.3 ps
     - 307.4, 6.5 ps
     - 153.4, 4.6 ps
   * - runs, simulated time
     - 169, 520 ns
     - 334, 1375 ns
     - 273, 736 ns

Typical and fast took 13 and 19 minutes and slow 34 minutes, each on one core of a
machine shared with other runs. The typical corner's searches all closed at their first pair of reads, so
its disagreement reads 0.000: the boundary of every code lies within the 0.1 ps
bracket of code 0's moved by the arrivals. `make reference-check`'s comparison, run
on these figures and the sizing report of the same commit, reads the step 3 to 7% and
the range 3 to 5% over the prediction. The zero-code D0 reads 37 to 39% over its
prediction on the rising edge and 65 to 80% on the falling edge, on the safe side for
the count but at the cost of area. The step from the ports at slow, 0.93 ps, leaves
7% of the 1 ps bound.

On the drawing of commit f8438b5 the same bench, then reading the flip-flops 250 ps
after the edge against vdd/2, had the ports 3.2, 3.6 and 1.6 ps under the arrivals at
typical, slow and fast, a step from the ports of 7.4 ps at slow at the carry into
bit 9, and bit 9 within 1 ps of bits 0 to 8 together at slow. The causes and fixes
are in the design review (Start unit and reference chain after extraction, rows 1
to 4): crosstalk between the twin branches, f_out over the start flip-flop with the
stop edge arriving at that flip-flop's boundary, the flip-flop's slow resolution,
and a coarse bit the sizing predicted 9% short.

The sigma of the branches' offset is an estimate. A 20-seed mismatch sample of the
first drawing of the start unit and RDC (before D0 was split over two nodes), run
outside the tool on their extracted netlists, gave 7.1, 12.8 and 4.2 ps at typical,
slow and fast on the rising edge, where the estimate for that drawing was 8.4, 14.7
and 5.1 ps, and mean offsets of 10.7, 18.5 and 6.3 ps against 10.3, 17.4 and 6.0 ps
predicted.


Converter
=========

The converter (cell tdc) is one row of the stage's height: the reference delay chain
at the left, the start unit beside it and then the 16 stages, each cell abutting the
next. The chain inputs of stage 0 are the start unit's s_out and f_out tracks, and
every stage hands its s_out and f_out to the next on the same two metal2 tracks, so
the slow and fast chains run side by side with equal wire lengths in every stage.
The last stage's outputs drive only their own tracks, so its delays are slightly
shorter than those of the other stages, which the calibration absorbs.

.. list-table::
   :header-rows: 1

   * - Part (left to right)
     - Width
     - Extracted devices
   * - reference delay chain
     - 49.12 um
     - 53
   * - start unit
     - 164.25 um
     - 200
   * - 16 stages
     - 16 x 20.53 um
     - 16 x 32
   * - converter
     - 541.85 x 8.28 um (4,486.5 um2)
     - 765

`tool/vernier schematics` writes xschem/tdc.sch and its symbol from the symbols of the
three cells, with one instance for each stage, and layout/tdc.tcl places the cells
from the GDS of their own generators. Every port is labelled on metal drawn in the top
cell over the cell's own pin, and so are the chain nets between cells (s0 to s16, f0
to f16, rdc_in and rdc_out), so that a bench can probe them by name in the flat
extracted netlist, also under a layout fault.

Ports
-----

The code lines are active low, as in the cells: a low line switches its load in, so
the registers that hold the codes drive their inverted outputs. Every code line must
be driven at least as strongly as a kit sg13g2_inv_4, for example by a register
followed by an inv_4 or buf_4. The loads' channel charge flows through the line in
every conversion, and behind the Q_N output of a kit sg13g2_dfrbp_1 bit 5 is worth
less than bits 0 to 4 together, so the trim step exceeds the specification's 2 ps and
the reference chain's range falls short at fast. With every line high the RDC is at
code 0 and every stage at trim code 0.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - start, stop
     - in
     - data and clock edges, normal mode
   * - cal, rdc_cal
     - in
     - mode select (start unit)
   * - cal_edge
     - in
     - periodic calibration clock
   * - sample_clk
     - in
     - clock of the two sampling flip-flops
   * - clear
     - in
     - high to release the hold latches, so that both chains fall and the samplers
       reset. Pulse clear once after power-up, before the first conversion.
   * - rdcb0 .. rdcb9
     - in
     - reference delay code, inverted (the plan's rdc[9:0])
   * - trimbK_0 .. trimbK_5
     - in
     - trim code of stage K = 0 .. 15, inverted (the plan's trimK[5:0])
   * - q0 .. q15
     - out
     - thermometer code
   * - cal_start_q, cal_stop_q
     - out
     - the flip-flops' samples of the chain inputs
   * - vdd, vss
     - supply
     - rails along the top and bottom edges

Energy bench
------------

benches/energy.sp drives the extracted converter through one normal-mode conversion
and its reset: start at 0.2 ns, stop 93.5 ps later (b0 + 7.5 LSB of 11 ps, with b0
taken as one LSB), RDC code 0, both pins low at 5.2 ns and a 256 ps `clear` at 5.4 ns.
It integrates the converter's supply from 50 ps before start until 100 ps after the
last of s16, f16 and q0 to q15 has fallen under 20% of vdd, and fails unless every q
is resolved and forms a thermometer code with a count of 6 to 10. Every stage takes
the trim code that `size tdc` predicts for the corner of the run (cal_code_NAME in
design/tdc.params); the same conversion with every trim load in is printed beside
it. A deck is handed only the models, temperature and supply, so it tells its corner
from a generated table (xschem/energy_corners.spice, written by `tool/vernier
schematics`): each row matches one fitted corner's process (by the kit's
sg13g2_lv_nmos_ctl), supply and temperature, and the deck fails unless exactly one
row matches. `make size-check` compares both energies with the sizing report's
converter lines within 15%. Every code line is held on an ideal source.

The supply node of a deck that instantiates tdc is not called vdd: in ngspice-45 an
instance of more than 100 nodes leaves a node open that bears the name of a
parameter, which a 101-node test instance showed (no current from the supply).

Figures of `make -j3 energy` on the drawing of commit 9edf2c7 (the layout of commit
f438e49 is the same), and of `signoff sim ... energy` at the two crossings on commit
f438e49:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Calibrated, predicted / simulated
     - Every trim load in, predicted / simulated
     - Count
   * - typical
     - 26
     - 2.928 / 2.939 pJ
     - 3.439 / 3.519 pJ
     - 7
   * - slow
     - 30
     - 2.325 / 2.340 pJ
     - 2.682 / 2.730 pJ
     - 8
   * - fast
     - 21
     - 3.606 / 3.675 pJ
     - 4.376 / 4.484 pJ
     - 7
   * - slow and cold
     - 28
     - 2.285 / 2.291 pJ
     - 2.637 / 2.677 pJ
     - 7
   * - fast and hot
     - 26
     - 2.470 / 2.515 pJ
     - 2.939 / 3.013 pJ
     - 8

The calibrated energy is under the 4.2 pJ target at every corner, and `size tdc` now
holds that target as a bound (3.61 pJ predicted at fast). With every trim load in,
the fast corner takes 4.48 pJ, over the target but under the 5 pJ limit. The count
reads 7 rather than 8 because the branches' offset in normal mode is not predicted.
Each corner is two 10 ns transients of up to 20 ps steps, about 90 to 110 s of one
core.

Trim bench
----------

`tool/vernier trim` (the bench trim) reads every stage's fast-chain delay, from fK to
fK+1 on the rising edge, at every trim code of the extracted converter in VC
calibration mode at RDC code 0. A lone launch at code 0 first measures the crossing
times at f0 to f16. Then one transient launches every code, several pulses in the
chain at once, with even stages at code c and odd stages at 63 - c, so that the
pulse's total loss is the same in every launch. The high time is the summed predicted
loss of the launch's codes plus a margin, and at least 5 fast stage delays, the least
pulse that the start unit passes. Two unread leading launches and one trailing launch
make every read launch follow the same history, and each stage's trim lines change between the earlier launch's
falling edge and at least 100 ps before the next rising edge reaches it, which the
bench checks on the measured crossings. trim.step_ps is the largest change of a
stage's delay between adjacent codes. The bench fails where a pulse has not reached
f16, a measure fails, a vector is missing or a transient ends before its reads, and
it checks every probed net against the netlist before it runs. Every code line is
held on an ideal source.

Figures of the bench on the extracted converter of commit 2b55a5d, with the tool as
committed next (2026-12-23, run outside signoff's own run with `signoff sim`, the
three corners side by side):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step (stage, code)
     - Least step
     - Mean unit
     - Launch period
     - Simulated
     - One core
   * - typical
     - 1.054 ps (11, 0)
     - 0.688 ps
     - 0.859 ps
     - 995 ps
     - 73.3 ns
     - 605 s
   * - slow
     - 1.487 ps (13, 0)
     - 1.064 ps
     - 1.272 ps
     - 1614 ps
     - 118.4 ns
     - 850 s
   * - fast
     - 0.810 ps (13, 0)
     - 0.416 ps
     - 0.611 ps
     - 684 ps
     - 50.3 ns
     - 493 s

Every step is under the 2 ps limit. `make trim-check` bisected stage 0's boundary in
normal mode at codes 0 and 1 at typical: it moved by 0.898 ps where the bench read
0.948 ps, a difference of -0.050 ps against the 0.1 ps the check allows. The bench
costs about 32 minutes of one core for the three corners, far over the 3 core-minutes
of the plan's budget, because the launches must be spaced by the pulse loss and the
whole converter (765 devices) is simulated for every launch.
