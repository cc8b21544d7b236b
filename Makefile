export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
TCLSH ?= tclsh

.PHONY: all test clean
all:

include xschem/xschem.mk
include layout/layout.mk

test: build/xschem/vernier_stage.spice
	$(TCLSH) tool/tests/all.tcl

clean:
	rm -rf build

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
