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
specification, and `fit` writes one model per corner. An inverter output edge has the
step delay

    t0 = tau * C/W + p + q * Wo/W,   t = sqrt(t0^2 + k1 * t0 * s + k2 * s^2)

where C is the load in fF, W the width of the driving device, Wo that of the opposite
one and s the input slew. Loads are capacitances measured by charge over the delay
window (start to 50%), separately for each edge. An nmos gate load is fitted as
a * W * L + b * W + c * W/NG with its channel at vss (switched in) or at vdd
(switched out).

Two model sets are kept. model/*.tcl is fitted on devices as the schematic netlist
gives them, and `make test` checks it against stage decks at tt, ss and ff.
model/extracted/*.tcl is fitted with the kit's post-layout switch (pre_layout=0),
which Magic's extracted netlist sets on every device and which removes about 20 nm of
channel and 9 nm of overlap from the gate charge. `size tdc` uses the extracted set,
because the stage is judged after extraction.

The chain wiring is read per net from Magic's extracted netlist of the drawn stage
(build/extracted/vernier_stage.spice, from `signoff extract`). An estimate from the
wire report alone (`size tdc --wires`) counts area and edge capacitance to substrate
and reached only about half of Magic's figure (4.1 against 7.7 fF on s_mid, 7.1
against 14.1 fF on f_mid, first layout), because it leaves out coupling to the
neighbouring trim strips and the overlaps, so it serves only before a layout exists.

Stage figures
~~~~~~~~~~~~~

The slow and fast delays ts and tf are those of the middle stage of three, as in the
stage bench. The raw LSB is ts - tf with every trim bit out. The mean trim unit is

    u = (tf(all bits in) - tf(all out)) / (2^B - 1)

and the largest step is the largest change of tf between adjacent codes, built from
the step of each bit. The sigma of ts - tf comes from the fixed-seed mismatch runs in
the model file, scaled to the sizes being tried: each chain's sigma in proportion to
its delay and to 1/sqrt of its inverter width, the two chains independent.

Bounds
~~~~~~

The slowest and fastest corners are picked from the fitted fanout-of-four delay. Every
bound is checked on the predicted figures, and `size tdc` fails without writing when
one is missed.

- Raw LSB at the fastest corner at least 11 ps + 4 sigma, so that raw codes are
  monotonic in every sample and trim only ever reduces the LSB. The slow load is
  bisected for 11 ps + 4 sigma + 8% of ts. The 8% covers the slow chain's model error,
  which reached +9.4% at ss in the model check.
- Mean unit at the slowest corner between 1.1 and 1.35 ps, and no single step above
  1.6 ps, which leaves the 2 ps trim_step limit for mismatch and gives the largest
  range for the bit count. The trim length is bisected for a unit of 1.3 ps, above the
  middle of the window, because the extracted stage's unit came out 10% under the
  model's in the first layout.
- Range at the slowest corner at least 1.12 (LSB - 11 + 4 sigma). The factor 1.12 is
  the extra codes that the cold slow crossing (ss, 1.08 V, -40 C) needed in the design
  review; the crossing has no model of its own yet.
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
50.3 um slow load in 19 fingers and a 6-bit bank of 0.3 um x 0.21 um fingers. The
table compares the sizing report (model/extracted, chain wiring from the extracted
stage) with the stage bench on the extracted layout (`make -j3 stage-bench`), both run
on 2026-12-22. The mean unit is the sum of the six bit steps for a falling trim node
divided by 63.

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
     - 39.7 ps
     - 29.3 ps
     - +35%
     - 0.896 ps
     - 0.772 ps
     - +16%
   * - slow
     - 57.1 ps
     - 39.9 ps
     - +43%
     - 1.334 ps
     - 1.107 ps
     - +21%
   * - fast
     - 29.4 ps
     - 23.2 ps
     - +27%
     - 0.647 ps
     - 0.573 ps
     - +13%

The model over-predicts both figures. The slow stage delay is 7 to 10% high, which the
raw LSB, a difference of two delays, turns into 27 to 43%. The unit is 13 to 21% high.
The extracted stage still meets every bound with the sigma measured on it (30 seeds,
extracted-device decks: 5.40 ps at slow, 1.90 ps at fast): raw LSB 23.2 ps at fast
against 18.6 ps, mean unit 1.107 ps at slow against 1.1 ps, range 69.8 ps against
56.6 ps. The unit has almost no margin, and the trim_lsb_removed fault raises the
largest step to about 2.2 ps, just over the 2 ps limit. Both depend on the model's
unit error, which is the first thing to improve. `make size-check` fails when either
figure is off by more than 50% at any corner.

The mismatch runs in the committed model files were sampled on the previous sizes
(1.0/2.0 um slow inverter, 31 um load), and `size tdc` scales them to the committed
sizes. Sampled on those previous sizes, the 1.0/2.0 um slow inverter missed the range
bound by 0.1%. Sampled on the committed sizes, the scaled estimate let it pass. The
sizing therefore alternates between the two scales as the models are re-run, and the
committed pair (models sampled at 1.0/2.0, sizes at 1.5/3.0) is the one that
reproduces itself.
