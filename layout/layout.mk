MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_SOURCES := layout/vernier_stage.tcl layout/lib.tcl layout/batch.tcl design/tdc.params tool/lib/params.tcl

all: build/gds/vernier_stage.gds build/gds/rdc.gds build/gds/start_unit.gds build/gds/tdc.gds

# Magic writes into its working folder, so it runs in build/layout, emptied first
# because the generator would otherwise load the last run's cells.
# A Tcl error in batch mode still exits 0, so the script is sourced under catch.
build/gds/vernier_stage.gds: $(LAYOUT_SOURCES)
	mkdir -p build/layout $(@D)
	rm -f build/layout/*.mag build/layout/vernier_stage.gds
	cd build/layout && VERNIER_ROOT=$(CURDIR) VERNIER_OUT=$(CURDIR)/build/layout \
	    VERNIER_GENERATOR=$(CURDIR)/layout/vernier_stage.tcl \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/batch.tcl \
	    > vernier_stage.log 2>&1 \
	    || { cat vernier_stage.log >&2; exit 1; }
	@grep -q '^magic drc: 0$$' build/layout/vernier_stage.log \
	    || { cat build/layout/vernier_stage.log >&2; echo "$@: layout failed or Magic DRC not clean" >&2; exit 1; }
	cp build/layout/vernier_stage.gds $@

# 16 abutted stages, drawn apart from the stage's own build to check that copies abut.
build/gds/vernier_strip.gds: $(LAYOUT_SOURCES)
	mkdir -p build/layout-strip $(@D)
	rm -f build/layout-strip/*.mag build/layout-strip/*.gds
	cd build/layout-strip && VERNIER_ROOT=$(CURDIR) VERNIER_OUT=$(CURDIR)/build/layout-strip \
	    VERNIER_GENERATOR=$(CURDIR)/layout/vernier_stage.tcl VERNIER_STRIP=16 \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/batch.tcl \
	    > vernier_strip.log 2>&1 \
	    || { cat vernier_strip.log >&2; exit 1; }
	@grep -q '^magic drc: 0$$' build/layout-strip/vernier_strip.log \
	    && grep -q '^magic drc strip: 0$$' build/layout-strip/vernier_strip.log \
	    || { cat build/layout-strip/vernier_strip.log >&2; echo "$@: layout failed or Magic DRC not clean" >&2; exit 1; }
	cp build/layout-strip/vernier_strip.gds $@

# The reference chain and the start unit, each in its own folder for the same reason.
build/gds/rdc.gds build/gds/start_unit.gds: build/gds/%.gds: layout/%.tcl $(LAYOUT_SOURCES)
	mkdir -p build/layout-$* $(@D)
	rm -f build/layout-$*/*.mag build/layout-$*/$*.gds
	cd build/layout-$* && VERNIER_ROOT=$(CURDIR) VERNIER_OUT=$(CURDIR)/build/layout-$* \
	    VERNIER_GENERATOR=$(CURDIR)/layout/$*.tcl \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/batch.tcl \
	    > $*.log 2>&1 \
	    || { cat $*.log >&2; exit 1; }
	@grep -q '^magic drc: 0$$' build/layout-$*/$*.log \
	    || { cat build/layout-$*/$*.log >&2; echo "$@: layout failed or Magic DRC not clean" >&2; exit 1; }
	cp build/layout-$*/$*.gds $@
build/gds/start_unit.gds: layout/sample_ff.tcl

# The converter places the three cells from their GDS and reads their labels from the
# .mag files that their generators left beside them.
build/gds/tdc.gds: layout/tdc.tcl $(LAYOUT_SOURCES) build/gds/vernier_stage.gds build/gds/rdc.gds build/gds/start_unit.gds
	mkdir -p build/layout-tdc $(@D)
	rm -f build/layout-tdc/*.mag build/layout-tdc/tdc.gds
	cd build/layout-tdc && VERNIER_ROOT=$(CURDIR) VERNIER_OUT=$(CURDIR)/build/layout-tdc \
	    VERNIER_GENERATOR=$(CURDIR)/layout/tdc.tcl \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/batch.tcl \
	    > tdc.log 2>&1 \
	    || { cat tdc.log >&2; exit 1; }
	@grep -q '^magic drc: 0$$' build/layout-tdc/tdc.log \
	    || { cat build/layout-tdc/tdc.log >&2; echo "$@: layout failed or Magic DRC not clean" >&2; exit 1; }
	cp build/layout-tdc/tdc.gds $@
