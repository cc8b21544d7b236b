Crossings
=========

Before the corners are closed, each block's shortest bench is run once outside CI at
the crossings of the specification's range that no locked corner covers. The
Vernier stage's benches were run on its extracted layout on 2026-12-22 with
`signoff sim`: the slow corner at -40 C gives slow and cold (ss,
1.08 V, -40 C), and the fast corner at 125 C and 1.08 V gives fast and hot at low
supply (ff, 1.08 V, 125 C):

    signoff sim signoff/tdc.toml stage --corner slow --at temp=-40
    signoff sim signoff/tdc.toml stage --corner fast --at temp=125 --at vdd=1.08

and the same for the strip bench. The third pair of crossings, passives against
transistors, does not bear on the stage: it holds no kit resistor or capacitor, and
the parasitic resistances and capacitances of its extracted netlist are the same at
every corner.

Stage
-----

Predicted figures are those of the sizing report (build/rebuilt/size_tdc.txt), which
fits both crossings and holds the raw LSB, the range and the energy there. The sigma
is that of the 30-seed sample of the committed stage at the crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow and cold
     - Fast and hot
   * - Raw LSB, predicted / stage bench
     - 42.5 / 43.0 ps
     - 34.1 / 34.2 ps
   * - 11 ps + 4 sigma
     - 35.5 ps
     - 23.1 ps
   * - Mean unit, predicted / stage bench
     - 1.137 / 1.154 ps
     - 0.896 / 0.917 ps
   * - Largest bit-0 step, stage bench
     - 1.17 ps
     - 0.99 ps
   * - Range (63 units) against LSB - 11 + 4 sigma
     - 72.7 against 56.5 ps
     - 57.8 against 35.3 ps
   * - Strip energy, bits out / calibrated (code) / bits in
     - 2.05 / 2.08 (29) / 2.45 pJ
     - 2.21 / 2.28 (26) / 2.78 pJ
   * - Strip span
     - 3.38 ns
     - 2.26 ns

At both crossings the raw LSB clears 11 ps + 4 sigma and the range covers
LSB - 11 + 4 sigma, and no figure is worse than at the locked corners: the span is longest at slow and the
energy largest at fast. A first layout with its slow delay bought by a longer slow
channel failed at slow and cold (converter notes, Candidates), which is why the sizing
now holds the raw LSB at both crossings.

The start unit, the reference chain, the converter and the decoder are not built yet
and have not been run at the crossings.

Start unit and reference chain
------------------------------

The hold bench (benches/hold.sp: the extracted start unit, the reference chain at
code 0 and three extracted stages in normal mode) was run at both crossings on
commit 60ced2c on 2026-12-23:

    signoff sim signoff/tdc.toml hold --corner slow --at temp=-40
    signoff sim signoff/tdc.toml hold --corner fast --at temp=125 --at vdd=1.08

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow and cold
     - Fast and hot
   * - Start unit energy, conversion and reset
     - 0.225 pJ
     - 0.236 pJ
   * - Stop edge to valid q (three stages)
     - 679 ps
     - 526 ps
   * - Shortest clear pulse (10 ps edges)
     - 155 ps
     - 99 ps
   * - Clear to idle (three stages)
     - 1025 ps
     - 638 ps
   * - q kept through both orders of falling inputs, all low after clear
     - yes
     - yes

The sizing report holds the reference chain's step and range, T0 and D0 at both
crossings as well (build/rebuilt/size_tdc.txt). The reference bench was run at both
crossings on commit 631b8df on 2026-12-23, each on one core:

    signoff sim signoff/tdc.toml reference --corner slow --at temp=-40
    signoff sim signoff/tdc.toml reference --corner fast --at temp=125 --at vdd=1.08

At fast and hot it passes: the ports and the arrivals agree within 0.062 ps, the
step from the ports is 0.704 ps (0.667 predicted), the range 363.8 ps (357.0
predicted, 262.1 needed) and the least carry overlap 11.3%, in 172 runs and 529 ns
simulated. At slow and cold it fails after 169 runs: the stop flip-flop at code b8
read 0.661 V (61% of vdd) 2 ns after a sample edge at one of the two first probes
of its search, which start from code 0's bracket moved by the arrivals, and an
unresolved read before a bracket is closed ends the run. The flip-flop resolves more
slowly there than at the slow corner; a later read or a faster flip-flop would be
needed, and neither was tried. Passives against transistors do not bear on these cells either,
since they hold no kit resistor or capacitor.

The start unit was then redrawn with a sense-amplifier flip-flop. Its time constant
at the crossings (`tool/vernier regen` on the extracted start unit of commit fca4097)
is 139.8 ps at slow and cold and 36.8 ps at fast and hot, against our target of
30 ps (miss:regen-tau). The reference bench at slow and cold, run on that
intermediate drawing (D0 at 5 and 4 fingers) on one core in 1,302 s, resolved every
read, with the re-probe rule now in the search, but its ports and arrivals differed by
0.438 ps against the bench's 0.2 ps, so it failed. It has not been run on the
drawing of commit bdd2d0d, whose D0 puts the stop edge a stage delay behind the
start edge, nor at fast and hot (miss:reference-crossings). The mode bench has not
been run at the crossings.

Converter
---------

The converter's shortest bench, the energy bench, was run at both crossings on commit
f438e49 on 2026-12-23, each on one core:

    signoff sim signoff/tdc.toml energy --corner slow --at temp=-40
    signoff sim signoff/tdc.toml energy --corner fast --at temp=125 --at vdd=1.08

Both pass. The deck's corner table picks the trim code of the crossing (28 at slow
and cold, 26 at fast and hot), and the energy is 2.29 pJ at slow and cold (2.29
predicted) and 2.52 pJ at fast and hot (2.47 predicted), with every trim load in
2.68 and 3.01 pJ, against the 5 pJ limit. The thermometer count is 7 and 8. The trim
bench was not run at the crossings. Passives against transistors do not bear on the
converter, which holds no kit resistor or capacitor.
