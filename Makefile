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
