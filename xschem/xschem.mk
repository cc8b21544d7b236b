XSCHEM ?= xschem
XSCHEM_CELLS := vernier_stage trim_bank sampler
XSCHEM_SOURCES := $(foreach cell,$(XSCHEM_CELLS),xschem/$(cell).sch xschem/$(cell).sym)

all: build/xschem/vernier_stage.spice

# An attribute that fails to evaluate is written as '?' and xschem still exits 0,
# so the netlist is checked and the log shown.
build/xschem/vernier_stage.spice: $(XSCHEM_SOURCES) xschem/xschemrc
	mkdir -p $(@D) $$HOME/.xschem
	$(XSCHEM) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile xschem/xschemrc -o $(@D) -l $(@D)/vernier_stage.log xschem/vernier_stage.sch
	@if grep -q '?' $@; then cat $(@D)/vernier_stage.log >&2; rm -f $@; \
	    echo "$@: unevaluated device size" >&2; exit 1; fi
