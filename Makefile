# Priham build and benches

CELLS    := lo_limiter bias core if_buffer
SUBCELLS := pairs tails loads trim_dac
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM   := XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -q -x --rcfile $(XSCHEMRC) \
            --tcl 'set undo_type memory; set top_is_subckt 1'
SIGNOFF  := signoff
CONFIG   := signoff/priham.toml
CORNER   ?= tt

NETLISTS := $(CELLS:%=build/spice/%.spice)

BENCHES  := conversion lo_drive noise trim supply vce stability rf_cm \
            lo_shape buffer_gain dac_step noise_shares

.PHONY: all netlist sim check signoff bench clean core_mix $(BENCHES)

all: netlist

# netlist every leaf cell and its children
netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/spice $(HOME)/.xschem
	$(XSCHEM) -l build/spice/$*.log -o build/spice -N $*.spice $< \
	    || { echo "$@: xschem failed, see build/spice/$*.log"; exit 1; }
	@grep -q 'IS MISSING' $@ && { echo "$@: missing symbol"; rm -f $@; exit 1; } || true

# whole circuit at typical, printing its gain
sim: netlist
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

# one bench at one corner: make bench BENCH=vce CORNER=slow
bench: netlist
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each bench by name: make vce CORNER=fast
$(BENCHES): netlist
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# the core alone with bench stand-ins, outside CI
core_mix: netlist
	$(SIGNOFF) sim benches/blocks/blocks.toml $@ --corner $(CORNER)

# product Tcl tests
check:
	tclsh tests/run.tcl

signoff: netlist
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
