export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
TCLSH ?= tclsh

.PHONY: all test clean
all:

include xschem/xschem.mk
-include layout/layout.mk

test: build/xschem/vernier_stage.spice
	$(TCLSH) tool/tests/all.tcl

clean:
	rm -rf build

# STAGE BENCH
# Prints the stage delays, raw LSB and trim bit steps at the three corners.
# The layout of the stage is not finished, so this runs on the schematic.
STAGE_VIEW ?= --schematic
.PHONY: stage-bench
stage-bench: build/xschem/vernier_stage.spice
	for corner in typical slow fast; do \
	    signoff sim signoff/tdc.toml stage --corner $$corner $(STAGE_VIEW) || exit 1; \
	done
