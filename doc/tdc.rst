Vernier stage
=============

The converter is a strip of 16 Vernier stages. Each stage delays the start edge
through a slow pair of inverters and the stop edge through a fast pair, and a
cross-coupled NAND sampler decides which edge arrived first at the stage output. The
fast pair carries a 6-bit bank of switched nmos gate loads on its inner node, which
falls during a conversion. Sizes come from `tool/vernier size tdc`, which writes
design/tdc.params, and `tool/vernier schematics` writes them into the xschem
schematics. The Magic generator reads the same params file.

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
(top), with a routing channel between them. Every transistor is placed from the kit's
Magic device generator (sg13_lv_nmos and sg13_lv_pmos, without gate contacts or
vias), and the generator draws the gate pads, straps and wiring around them. Both chains run left to right on two
metal2 tracks in the channel, the fast chain on the lower one. Column order is S1 F1,
slow load, trim bank, S2 F2, sampler, so s_mid and f_mid span the same length, and a
stage's s_in plus s_out equals its f_in plus f_out. The trim bits sit in two rows that
face each other across a shared poly gate bar, and each bit's drains and sources drop
in metal2 to a pin on the bottom edge. q leaves on metal2 at the top edge. The
generator writes the length and width of every chain wire to
build/layout/vernier_stage.wires.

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

Two model sets are kept. model/*.tcl is fitted on devices as the schematic netlist
gives them, and `make test` checks it against stage decks at tt, ss and ff.
model/extracted/*.tcl is fitted with the kit's post-layout switch (pre_layout=0),
which Magic's extracted netlist sets on every device and which removes about 20 nm of
channel and 9 nm of overlap from the gate charge. `size tdc` uses the extracted set,
because the stage is judged after extraction.

The chain wiring is read per net from Magic's extracted netlist of the drawn stage
(build/extracted/vernier_stage.spice, from `signoff extract`). A capacitor between
two chain nets counts half on each, because both edges fall together in the bench
and pass each other during a conversion. An estimate from the wire report alone
(`size tdc --wires`) counts area and edge capacitance to substrate and reached only
about half of Magic's figure (4.1 against 7.7 fF on s_mid, 7.1 against 14.1 fF on
f_mid, first layout), because it leaves out coupling to the neighbouring trim strips
and the overlaps, so it serves only before a layout exists.

Stage figures
~~~~~~~~~~~~~

The slow and fast delays ts and tf are those of the middle stage of three, as in the
stage bench. The raw LSB is ts - tf with every trim bit out. The mean trim unit is

    u = (tf(all bits in) - tf(all out)) / (2^B - 1)

and the largest step is the largest change of tf between adjacent codes, built from
the step of each bit. The stage before the measured one keeps every bit out, as in the
bench. The sigma of ts - tf comes from the fixed-seed mismatch runs in the model file:
the stage of the params file and the same stage with its slow chain at 1, 1.5, 2 and
2.5 times a 1.0/2.0 um inverter (slow load scaled with it) are each sampled over 30
seeds. For the sizes being tried, the sample with the nearest inverter widths is
scaled, each chain's sigma in proportion to its delay and to 1/sqrt of its inverter
width, the two chains independent.

Bounds
~~~~~~

The models cover the three locked corners and two crossings (tool/crossings.toml):
slow and cold (ss, 1.08 V, -40 C) and fast and hot at low supply (ff, 1.08 V,
125 C). The slowest and fastest corners are picked among the locked ones from the
fitted fanout-of-four delay. Every bound is checked on the predicted figures, and
`size tdc` fails without writing when one is missed.

- Raw LSB at least 11 ps + 4 sigma at every locked corner, so that raw codes are
  monotonic in every sample and every stage can be trimmed down to the calibrated
  LSB. The plan names only the fast corner, but at slow the 4 sigma term grows
  faster than the LSB and is the one that binds. The slow load is bisected for 10%
  over the bound at the corner with the least margin. The 10% covers the model
  error on the raw LSB, which was +5 to +8% against the extracted stage bench.
- Mean unit at the slowest corner between 1.1 and 1.35 ps, and no single step above
  1.6 ps, which leaves the 2 ps trim_step limit for mismatch and gives the largest
  range for the bit count. The trim length is bisected for a unit of 1.225 ps, the
  middle of the window.
- Range at least LSB - 11 + 4 sigma at every corner, the crossings included, where
  the cold slow crossing needed about 12% more codes than the slow corner in the
  design review.
- The trim_lsb_removed fault must be caught: with bit 0's load removed, the largest
  step at the slowest corner (two units) must exceed the 2 ps limit of trim_step.

Chain inverters are tried as multiples of a 1.0/2.0 um inverter, the slow chain first
(it carries most of the mismatch), and 5 bits before 6. The trim finger is 0.3 um, the
narrowest that takes a contact, and the slow load is drawn in fingers of at most
2.7 um to fit the n row. The sampler's NAND inputs are a third of a fast inverter's
gate, with minimum output inverters.

Results
-------

The committed sizes are a 1.5/3.0 um slow inverter and a 1.0/2.0 um fast inverter, a
52.1 um slow load in 20 fingers and a 6-bit bank of 0.3 um x 0.23 um fingers. The
1.0/2.0 um slow inverter missed the range bound at the cold slow crossing with either
bit count. The sizing report puts the least margins on the raw LSB at slow (45.1
against 41.0 ps) and on the range at slow and cold (77.0 against 67.2 ps).

The table compares the sizing report (build/rebuilt/size_tdc.txt) with the stage bench
on the extracted layout (`make -j3 size-check`, run on 2026-12-22 on the committed
sizes). The mean unit is the sum of the six bit steps for a falling trim node divided
by 63.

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
     - 33.2 ps
     - 31.2 ps
     - +6.5%
     - 0.869 ps
     - 0.904 ps
     - -3.9%
   * - slow
     - 45.1 ps
     - 42.8 ps
     - +5.4%
     - 1.292 ps
     - 1.307 ps
     - -1.2%
   * - fast
     - 26.3 ps
     - 24.6 ps
     - +7.1%
     - 0.635 ps
     - 0.665 ps
     - -4.5%

`make size-check` fails when either figure is off by more than 15% at any corner.
The model reads both stage delays 2 to 4% low, and the fast one more, which the raw
LSB (a difference of two delays) turns into +5 to +7%. Known causes: the stage after
a node loaded by switched-in trim fingers is read too fast, and the sampler is
counted as an inverter input, which reads the output slews 9 to 16% low.

Against the bounds, the extracted stage gives a raw LSB of 24.6 ps at fast against
11 + 4 x 2.63 = 21.5 ps, and 42.8 ps at slow against 11 + 4 x 7.44 = 40.8 ps, a
mean unit of 1.307 ps at slow, a largest step of 1.32 ps at slow, and a range of
82.3 ps at slow against 60.5 ps. With bit 0 removed the largest step would be about
2.6 ps, over the 2 ps of trim_step, so the fault is caught. The stage has not been
simulated at the crossings. The sigma used is scaled from the 1.5/3.0 um sample of
the extracted-device model files, which gave 2.06 ps at fast, 5.90 ps at slow and
7.01 ps at slow and cold without wiring.

Against the plan's sizing basis, the raw LSB grows 1.74 times from fast to slow
(basis 2.4), the unit 1.97 times (basis 2.9), and at slow a switched load slows a
falling trim node 1.68 times as much as a rising one (basis 3). The basis figures
came from single loads on minimum inverters, while here the idle bank and the wiring
add a large part of the load that scales less with the corner.
