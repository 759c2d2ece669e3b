# cotlatch build and test

CELLS := cotlatch_bias cotlatch_preamp cotlatch_trim_dac cotlatch_latch cotlatch_converter
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LAYOUTS := cotlatch_preamp cotlatch_latch cotlatch_trim_dac cotlatch_bias cotlatch_converter cotlatch_core cotlatch
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout wiring sim crossings test unit pending signoff clean
all: netlist layout rtl

include rtl/rtl.mk
include model/model.mk
include bench/margins.mk

# Netlist the leaf cells
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# Draw the core cells in Magic, and extract them for simulation
layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/layout/%.spice)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< >$*.log 2>&1 </dev/null
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "magic wrote no GDS for $*"; exit 1; }

# The core reads the drawn blocks that it places
build/layout/cotlatch_core.gds: build/layout/cotlatch_preamp.gds build/layout/cotlatch_latch.gds \
    layout/draw.tcl
build/layout/cotlatch_converter.gds build/layout/cotlatch_bias.gds build/layout/cotlatch_trim_dac.gds: layout/draw.tcl
build/layout/cotlatch.gds: build/layout/cotlatch_core.gds build/layout/cotlatch_trim_dac.gds \
    build/layout/cotlatch_bias.gds build/layout/cotlatch_converter.gds layout/draw.tcl

build/layout/%.spice: build/layout/%.gds layout/extract.tcl
	@rm -f $@
	cd $(@D) && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl >$*.extract.log 2>&1 </dev/null
	@test -s $@ || { tail -20 $(@D)/$*.extract.log; echo "magic extracted no netlist for $*"; exit 1; }

# Extract the core's clock taps apart, and print the wiring capacitance of the core
build/layout/cotlatch_core_taps.spice: build/layout/cotlatch_core.gds layout/clock_taps.tcl
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/clock_taps.tcl >cotlatch_core_taps.log 2>&1 </dev/null
	@test -s $@ || { tail -20 $(@D)/cotlatch_core_taps.log; echo "magic extracted no clock taps"; exit 1; }

wiring: layout build/layout/cotlatch_core_taps.spice
	tclsh layout/wiring.tcl

# Run the function bench at the typical corner
sim: all
	signoff sim signoff/cotlatch.toml function --corner tt

# Run each block's shortest benches at the crossing corners, outside CI
CROSSINGS := ss_hot,ff_hot_low_supply,ff_rc_high,ss_rc_low
crossings: all
	signoff sim bench/crossings/cotlatch.toml noise trim decide decide_settling --corner $(CROSSINGS) --at vcm=1.0,1.2 --out build/crossings/cotlatch
	signoff sim bench/crossings/cotlatch_preamp.toml preamp --corner $(CROSSINGS) --at vcm=1.0,1.2 --out build/crossings/cotlatch_preamp
	signoff sim bench/crossings/cotlatch_latch.toml latch --corner $(CROSSINGS) --out build/crossings/cotlatch_latch

# Run the measurement tests, print the open items, then sign off every configuration
test: unit wiring pending signoff

unit:
	tclsh tests/all.tcl

pending:
	@test -f signoff/pending
	@echo "open items, from signoff/pending:"
	@grep -v -e '^#' -e '^$$' signoff/pending || echo "none"

signoff: all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build/xschem build/layout build/rtl build/signoff build/model_runs
