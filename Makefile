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

BENCHES  := conversion lo_drive noise trim supply vce stability rf_cm iip2 \
            lo_shape buffer_gain dac_step noise_shares conversion_record
CROSSINGS := slow_cold,fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS   := pairs tails loads trim_dac

.PHONY: all model netlist layout extracted plots sim check signoff bench clean core_mix crossings offset-spread \
        ports leakage model-check $(BENCHES)

all: netlist

# netlist every leaf cell and its children
netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/spice $(HOME)/.xschem
	$(XSCHEM) -l build/spice/$*.log -o build/spice -N $*.spice $< \
	    || { echo "$@: xschem failed, see build/spice/$*.log"; exit 1; }
	@grep -q 'IS MISSING' $@ && { echo "$@: missing symbol"; rm -f $@; exit 1; } || true

# the Verilog-A model, compiled for ngspice
model: build/model/priham.osdi

build/model/priham.osdi: model/priham.va
	@mkdir -p build/model
	openvaf $< -o $@

# whole circuit at typical, printing its gain
sim: netlist extracted
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

# one bench at one corner: make bench BENCH=vce CORNER=slow
bench: netlist extracted model
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each bench by name: make vce CORNER=fast
$(BENCHES): netlist extracted model
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# the core alone with bench stand-ins, outside CI
core_mix: netlist
	$(SIGNOFF) sim benches/blocks/blocks.toml $@ --corner $(CORNER)

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: netlist extracted
	$(SIGNOFF) sim benches/crossings/crossings.toml lo_shape stability dac_step buffer_gain conversion \
	    --corner $(CROSSINGS) -j 4 --out build/crossings

# untrimmed offset over 200 fixed-seed samples, outside CI
offset-spread: netlist extracted
	$(SIGNOFF) sim benches/spread/spread.toml offset_spread --samples 200 -j 6 --out build/offset_spread

# port figures for the datasheet, outside CI
ports: netlist extracted
	OMP_NUM_THREADS=1 $(SIGNOFF) sim benches/ports/ports.toml rf_port if_port --corner tt,slow,fast -j 2 --out build/ports
	tclsh tcl/ports_record.tcl build/ports doc/records/ports.csv

# LO leakage at the RF pins, supply currents and power-up, outside CI
leakage: CORES ?= 1
leakage: netlist extracted
	OMP_NUM_THREADS=1 $(SIGNOFF) sim benches/leakage/leakage.toml rf_leakage supply_split powerup \
	    -j $(CORES) --out build/leakage
	@mkdir -p doc/records
	tclsh tcl/leakage_record.tcl build/leakage/spec doc/records/leakage.csv

# the model's IIP2 against transistor two-tone runs, outside CI
model-check: netlist extracted model
	OMP_NUM_THREADS=1 $(SIGNOFF) sim benches/model/model_check.toml iip2_circuit iip2_circuit_nominal \
	    --corner tt --samples 2 -j 3 --out build/model_check

# the core's layout, drawn by its Magic script
layout: build/layout/core.gds

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/pcells.py
	@mkdir -p build/layout/devices
	@rm -f $@
	@echo "magic $<"
	@$(MAGIC) $< </dev/null > build/layout/$*.log 2>&1 \
	    || { echo "$@: magic failed, see build/layout/$*.log"; exit 1; }
	@test -s $@ || { echo "$@: not written, see build/layout/$*.log"; exit 1; }

build/layout/core.gds: $(BLOCKS:%=build/layout/%.gds)

# the core's extraction with its parallel MOS units merged, which the benches simulate
extracted: build/layout/core_merged.spice

build/layout/core_merged.spice: build/layout/core.gds build/spice/core.spice tcl/merge_extracted.tcl
	$(SIGNOFF) extract signoff/core.toml core
	tclsh tcl/merge_extracted.tcl build/extracted/core.spice $@

# the layout picture for the datasheet
plots: layout
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core_layout.png

# product Tcl tests
check:
	tclsh tests/run.tcl

signoff: netlist extracted model
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
