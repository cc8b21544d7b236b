XSCHEM ?= xschem
XSCHEM_CELLS := vernier_stage trim_bank sampler rdc start_unit sample_ff tdc
XSCHEM_SOURCES := $(foreach cell,$(XSCHEM_CELLS),xschem/$(cell).sch xschem/$(cell).sym)
XSCHEM_NETLISTS := $(foreach cell,vernier_stage rdc start_unit tdc,build/xschem/$(cell).spice)

all: $(XSCHEM_NETLISTS)

# An attribute that fails to evaluate is written as '?' and xschem still exits 0,
# so the netlist is checked and the log shown.
$(XSCHEM_NETLISTS): build/xschem/%.spice: $(XSCHEM_SOURCES) xschem/xschemrc
	mkdir -p $(@D) $$HOME/.xschem
	$(XSCHEM) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile xschem/xschemrc -o $(@D) -l $(@D)/$*.log xschem/$*.sch
	@if grep -q '?' $@; then cat $(@D)/$*.log >&2; rm -f $@; \
	    echo "$@: unevaluated device size" >&2; exit 1; fi
