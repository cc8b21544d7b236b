export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
TCLSH ?= tclsh

.PHONY: all test clean
all:

include xschem/xschem.mk
include layout/layout.mk

test: build/xschem/vernier_stage.spice build/xschem/rdc.spice build/xschem/start_unit.spice
	$(TCLSH) tool/tests/all.tcl

clean:
	rm -rf build

# REBUILT
# design/tdc.params and the three schematics are generated and committed. They are
# rebuilt here from the committed models and the extracted stage, and signoff's
# [[rebuilt]] check compares them with the committed ones.
EXTRACTED_MODELS := $(wildcard model/extracted/*.tcl)
TOOL_SOURCES := tool/vernier $(wildcard tool/lib/*.tcl)
all: build/rebuilt/design/tdc.params build/rebuilt/xschem/vernier_stage.sch

EXTRACTED_CELLS := vernier_stage rdc start_unit
$(foreach cell,$(EXTRACTED_CELLS),build/extracted/$(cell).spice): build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice
	signoff extract signoff/tdc.toml $*

# The converter is extracted for its benches, but the sizing reads only its cells.
all: build/extracted/tdc.spice
build/extracted/tdc.spice: build/gds/tdc.gds build/xschem/tdc.spice
	signoff extract signoff/tdc.toml tdc

build/rebuilt/design/tdc.params: $(foreach cell,$(EXTRACTED_CELLS),build/extracted/$(cell).spice) \
    $(EXTRACTED_MODELS) $(TOOL_SOURCES) signoff/tdc.limits.toml tool/crossings.toml
	mkdir -p $(@D)
	tool/vernier size tdc --extracted build/extracted/vernier_stage.spice --rdc build/extracted/rdc.spice \
	    --start-unit build/extracted/start_unit.spice --out $@ > build/rebuilt/size_tdc.txt \
	    || { cat build/rebuilt/size_tdc.txt >&2; exit 1; }

build/rebuilt/xschem/vernier_stage.sch: design/tdc.params $(XSCHEM_SOURCES) $(TOOL_SOURCES) \
    signoff/tdc.limits.toml tool/crossings.toml
	tool/vernier schematics --out $(@D) > /dev/null

# STAGE BENCH
# Prints the stage delays, raw LSB and trim bit steps at the three corners, on the
# extracted stage (STAGE_VIEW=--schematic runs it on the schematic instead). The
# corners run in parallel, each in its own folder.
STAGE_VIEW ?=
STAGE_CORNERS := typical slow fast
.PHONY: stage-bench $(addprefix stage-bench-,$(STAGE_CORNERS))
stage-bench: $(addprefix stage-bench-,$(STAGE_CORNERS))
$(addprefix stage-bench-,$(STAGE_CORNERS)): stage-bench-%: build/xschem/vernier_stage.spice build/gds/vernier_stage.gds
	signoff sim signoff/tdc.toml stage --corner $* $(STAGE_VIEW) --out build/stage/$* > build/stage-$*.txt 2>&1 \
	    || { cat build/stage-$*.txt >&2; exit 1; }
	@grep '^stage $*:' build/stage-$*.txt

# STRIP BENCH
# Prints the energy of one conversion and reset with every bit out, at the calibrated
# code and with every bit in, and the span of the 16 stages, at the three corners
# (STRIP_VIEW=--schematic runs it on the schematic).
STRIP_VIEW ?=
.PHONY: strip-bench $(addprefix strip-bench-,$(STAGE_CORNERS))
strip-bench: $(addprefix strip-bench-,$(STAGE_CORNERS))
$(addprefix strip-bench-,$(STAGE_CORNERS)): strip-bench-%: build/xschem/vernier_stage.spice build/gds/vernier_stage.gds
	signoff sim signoff/tdc.toml strip --corner $* $(STRIP_VIEW) --out build/strip/$* > build/strip-$*.txt 2>&1 \
	    || { cat build/strip-$*.txt >&2; exit 1; }
	@$(TCLSH) tool/check_strip.tcl --summary build/strip-$*.txt

# REFERENCE AND HOLD BENCHES
# The reference bench recovers the RDC's delays from the flip-flop ports at the three
# corners, and reference_arrivals reads them at the chain inputs only (each figure
# file holds a bench's whole list of figures); the hold bench prints the start unit's
# energy, q valid time and shortest clear pulse, and the decisions it holds in both
# orders of falling inputs.
FRONT_BENCHES := reference reference_arrivals hold
.PHONY: $(FRONT_BENCHES) $(foreach bench,$(FRONT_BENCHES),$(addprefix $(bench)-bench-,$(STAGE_CORNERS)))
$(foreach bench,$(FRONT_BENCHES),$(eval $(bench): $(addprefix $(bench)-bench-,$(STAGE_CORNERS))))
$(foreach bench,$(FRONT_BENCHES),$(addprefix $(bench)-bench-,$(STAGE_CORNERS))): %: \
    build/xschem/vernier_stage.spice build/xschem/rdc.spice build/xschem/start_unit.spice \
    build/gds/vernier_stage.gds build/gds/rdc.gds build/gds/start_unit.gds \
    build/extracted/vernier_stage.spice build/extracted/rdc.spice
	bench=$(word 1,$(subst -bench-, ,$@)); corner=$(word 2,$(subst -bench-, ,$@)); \
	signoff sim signoff/tdc.toml $$bench --corner $$corner --out build/$$bench/$$corner \
	    > build/$$bench-$$corner.txt 2>&1 || { cat build/$$bench-$$corner.txt >&2; exit 1; }; \
	grep "^$$bench $$corner:" build/$$bench-$$corner.txt; \
	case $$bench in reference*) \
	    awk -F ' = ' -v corner=$$corner 'NF == 2 {printf "%s%s=%s", (n++ ? ", " : "reference " corner ": "), $$1, $$2} \
	        END {if (n) print ""; else exit 1}' build/$$bench/$$corner/spec/$$bench/$$corner/command.log \
	        > build/$$bench-$$corner.figures;; \
	esac

# The RDC's step and range from the reference bench against the sizing report, read
# from the bench's whole list of figures (signoff sim prints only the first few). Not
# in CI: the bench takes 13 to 34 minutes of one core a corner, more than CI's budget
# on 2 cores leaves.
.PHONY: reference-check
reference-check: build/rebuilt/design/tdc.params reference
	tclsh tool/check_reference.tcl build/rebuilt/size_tdc.txt $(SIZE_CHECK_LIMIT) \
	    $(foreach corner,$(STAGE_CORNERS),build/reference-$(corner).figures)

# ENERGY BENCH
# One normal-mode conversion of the extracted converter with the input in mid-window,
# at the calibrated code of each corner and with every trim load in. make size-check
# compares both energies with the sizing report.
.PHONY: energy $(addprefix energy-bench-,$(STAGE_CORNERS))
energy: $(addprefix energy-bench-,$(STAGE_CORNERS))
$(addprefix energy-bench-,$(STAGE_CORNERS)): energy-bench-%: build/xschem/tdc.spice build/gds/tdc.gds \
    benches/energy.sp xschem/energy_corners.spice
	signoff sim signoff/tdc.toml energy --corner $* --out build/energy/$* > build/energy-$*.txt 2>&1 \
	    || { cat build/energy-$*.txt >&2; exit 1; }
	@grep '^energy $*:' build/energy-$*.txt

# size-check reads the energy bench's figures from signoff's own run of it, which CI
# makes first, so that the converter is not simulated twice. Without that run the
# check fails.
SIGNOFF_ENERGY := build/signoff/tdc/spec/energy
.PHONY: energy-from-signoff
energy-from-signoff:
	@for corner in $(STAGE_CORNERS); do \
	    log=$(SIGNOFF_ENERGY)/$$corner/run.log; \
	    test -r $$log || { echo "size-check: no energy bench run at $$corner in $(SIGNOFF_ENERGY); run signoff first" >&2; exit 1; }; \
	    awk -F ' = ' -v corner=$$corner 'NF == 2 && $$1 ~ /^[a-z_0-9]+$$/ {printf "%s%s=%s", (n++ ? ", " : "energy " corner ": "), $$1, $$2} \
	        END {if (n) print ""; else exit 1}' $$log > build/energy-signoff-$$corner.txt \
	        || { echo "size-check: no figures in $$log" >&2; exit 1; }; \
	done

# MODE BENCH
# The start unit's R(code) - R(0) in VC against RDC calibration mode over the
# window's codes, and the start branch's move with the code and, in normal mode,
# with the stop edge, at the three corners. make size-check holds each within 1 ps.
.PHONY: mode $(addprefix mode-bench-,$(STAGE_CORNERS))
mode: $(addprefix mode-bench-,$(STAGE_CORNERS))
$(addprefix mode-bench-,$(STAGE_CORNERS)): mode-bench-%: build/xschem/start_unit.spice build/gds/start_unit.gds \
    build/extracted/rdc.spice build/extracted/vernier_stage.spice
	signoff sim signoff/tdc.toml mode --corner $* --out build/mode/$* > build/mode-$*.txt 2>&1 \
	    || { cat build/mode-$*.txt >&2; exit 1; }
	@grep '^mode $*:' build/mode-$*.txt

# TRIM CHECK
# One step of the trim bench at typical (stage 0's largest) against the shift of that
# stage's boundary bisected in normal mode, on the header, netlist and delay table
# that signoff's own run of the bench left, so signoff runs first. Not in CI: its runs of
# the whole converter took 485 to 740 s of one core at typical.
TRIM_RUN := build/signoff/tdc/spec/trim/typical
.PHONY: trim-check
trim-check:
	tool/vernier trim --check 0 --header $(TRIM_RUN)/header.spice --netlist $(TRIM_RUN)/cells.spice \
	    --dir $(TRIM_RUN) > build/trim-check.txt 2>&1 || { cat build/trim-check.txt >&2; exit 1; }
	@cat build/trim-check.txt

# BENCHMARK
# CPU time of one 10 ns transient at tt of the strip on the extracted stage, and of the
# extracted converter in VC calibration mode. Never fails on time.
.PHONY: bench
bench: build/extracted/vernier_stage.spice build/extracted/tdc.spice
	$(TCLSH) tool/check_strip.tcl --benchmark benches/strip.sp build/extracted/vernier_stage.spice build/bench
	$(TCLSH) tool/check_strip.tcl --benchmark tool/decks/converter.sp build/extracted/tdc.spice build/bench-tdc 1

# The sizing report's raw LSB and mean trim unit against the extracted stage bench.
# The errors seen are in doc/tdc.rst. Its strip energies and span are checked against
# the strip bench, and the RDC's step and range against the arrivals of the
# reference_arrivals bench, with the same limit.
SIZE_CHECK_LIMIT := 15

# The start unit's energy is predicted with its NOR gates taken as inverters and
# without the inner nodes of their stacks, so it has a limit of its own, which
# still catches a factor of two. The errors seen are in doc/tdc.rst.
ENERGY_CHECK_LIMIT := 35

# The longest benches come first, so that the cores stay busy to the end.
.PHONY: size-check
size-check: build/rebuilt/design/tdc.params hold mode strip-bench stage-bench reference_arrivals \
    energy-from-signoff
	status=0; \
	tclsh tool/check_stage.tcl build/rebuilt/size_tdc.txt $(SIZE_CHECK_LIMIT) \
	    $(foreach corner,$(STAGE_CORNERS),build/stage-$(corner).txt) || status=1; \
	tclsh tool/check_strip.tcl build/rebuilt/size_tdc.txt $(SIZE_CHECK_LIMIT) \
	    $(foreach corner,$(STAGE_CORNERS),build/strip-$(corner).txt) || status=1; \
	tclsh tool/check_reference.tcl --energy build/rebuilt/size_tdc.txt $(ENERGY_CHECK_LIMIT) \
	    $(foreach corner,$(STAGE_CORNERS),build/hold-$(corner).txt) || status=1; \
	tclsh tool/check_reference.tcl build/rebuilt/size_tdc.txt $(SIZE_CHECK_LIMIT) \
	    $(foreach corner,$(STAGE_CORNERS),build/reference_arrivals-$(corner).figures) || status=1; \
	tclsh tool/check_reference.tcl --converter build/rebuilt/size_tdc.txt $(SIZE_CHECK_LIMIT) \
	    $(foreach corner,$(STAGE_CORNERS),build/energy-signoff-$(corner).txt) || status=1; \
	tclsh tool/check_mode.tcl $(foreach corner,$(STAGE_CORNERS),build/mode-$(corner).txt) || status=1; \
	exit $$status
