# leith-vernier

An on-die delay-slack monitor for SRAM read paths on IHP SG13G2. The monitor is a
16-stage Vernier time-to-digital converter with a binary-weighted trim bank in every
stage, a start unit and a reference delay chain, calibrated by the loop of the in-situ
slack monitor paper. Beside it sits a 4-to-16 row decoder with wordline drivers and
bitline precharge. Both are sized by the Tcl tool in tool/, drawn in xschem and Magic
Tcl, and signed off after extraction at the three corners of the specification
(1.08 V to 1.32 V, -40 C to 125 C).

## Set-up

    make         # netlists every schematic and draws every layout into build/
    make test    # runs the tool's tests and the model check

`make` also extracts the stage, the start unit, the reference delay chain and the
converter (tdc) with
`signoff extract` and rebuilds the generated params file and schematics into
build/rebuilt/, which sign-off compares with the committed ones.

The build needs ngspice, xschem, Magic, netgen and KLayout on PATH, the IHP SG13G2 kit
in $PDK_ROOT (default /opt/pdk), and tcllib. xschem needs a folder $HOME/.xschem.

## Sizing

The stage sizes in design/tdc.params and the device sizes in the xschem schematics
are written by the sizing tool and are not edited directly:

    tool/vernier characterise --devices extracted --build build/characterise_extracted
    tool/vernier fit --build build/characterise_extracted --model model/extracted
    tool/vernier size tdc        # needs the extracted stage: make, then signoff extract
    tool/vernier schematics

`size tdc` sizes the reference delay chain and the start unit after the stage, with
the wiring of their extracted netlists (build/extracted/rdc.spice and
start_unit.spice), so after a redraw of either it is run again until the params
file reproduces itself.

The extracted characterisation samples the mismatch of the drawn stage
(build/extracted/vernier_stage.spice), so after a redraw it is run again with
`--only sigma`, which keeps the other fits, and the stage is sized once more.
`tool/vernier characterise` and `fit` without options refit model/*.tcl, the models
of schematic devices that `make test` checks. doc/tdc.rst gives the equations.

## Sign-off

The project is signed off by the `signoff` command, which must be installed on the
machine:

    signoff run signoff/tdc.toml

`make size-check` runs the stage, strip, hold, reference_arrivals and energy benches
on the extracted cells and converter at the three corners and compares their figures
with the sizing report. `make trim-check` compares one step of the trim bench with
the shift of that stage's boundary bisected in normal mode; it reads the trim bench's
folder from signoff's own run, so signoff runs first, and it is not part of CI (about
740 s of one core).
`make bench` times one 10 ns transient of the strip and of the extracted converter.
`make reference-check` runs the whole reference bench (13 to 34 minutes of
one core a corner) and compares its step and range from the flip-flop ports with the
sizing report; it is not part of CI.

Only a run whose last line is SIGNOFF PASS is signed off. Items that are still open
are listed with their reasons in signoff/pending, and while it holds a row the verdict
is at best SIGNOFF OPEN. .ci/run builds everything, runs the tests and the sign-off,
and prints the pending list.

## Layout of the repository

| path | contents |
|---|---|
| tool/ | the sizing tool (`tool/vernier`) and its tests |
| design/ | parameter files of each block |
| xschem/ | schematics and symbols |
| layout/ | Magic Tcl layout generators |
| benches/ | ngspice decks for sign-off |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | test cases, fixtures and fault patches |
| doc/ | design notes and the design review |
