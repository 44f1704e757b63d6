# Priham build and benches

CELLS    := lo_limiter bias core if_buffer
SUBCELLS := pairs tails loads trim_dac
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM   := XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -q -x --rcfile $(XSCHEMRC) \
            --tcl 'set undo_type memory; set top_is_subckt 1'
SIGNOFF  := signoff
CONFIG   := signoff/priham.toml
CORNER   ?= tt

comma    := ,
NETLISTS := $(CELLS:%=build/spice/%.spice)

BENCHES  := conversion lo_drive noise trim supply vce stability rf_cm iip2 \
            lo_shape buffer_gain dac_step noise_shares conversion_record
CROSSINGS := slow_cold,fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS   := pairs tails loads trim_dac

.PHONY: all model netlist layout extracted plots sim check signoff bench clean core_mix crossings offset-spread \
        ports leakage model-check iip2-transistors iip2-mechanism iip2-tail-step iip2-pair-step charge sweeps records $(BENCHES)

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
	tclsh records/ports.tcl build/ports doc/records/ports.csv

# LO leakage at the RF pins, supply currents and power-up, outside CI
leakage: CORES ?= 1
leakage: netlist extracted
	OMP_NUM_THREADS=1 $(SIGNOFF) sim benches/leakage/leakage.toml rf_leakage supply_split powerup \
	    -j $(CORES) --out build/leakage
	@mkdir -p doc/records
	tclsh records/leakage.tcl build/leakage/spec doc/records/leakage.csv

# the model's IIP2 against transistor two-tone runs, outside CI
model-check: netlist extracted model
	OMP_NUM_THREADS=1 $(SIGNOFF) sim benches/model/model_check.toml iip2_circuit iip2_circuit_nominal \
	    --corner tt --samples 2 -j 3 --out build/model_check

# the transistors' two-tone IIP2 on 20 samples at every corner beside the
# model's, outside CI (about 110 CPU-minutes a corner for the transistors, 8 for
# the model); each corner runs into a folder of its own, so that one corner can
# be run again alone, and the record is written from all of IIP2_RECORD
IIP2_CORES   ?= 6
IIP2_CORNERS ?= tt,slow,fast
IIP2_RECORD  ?= slow,tt,fast
iip2-transistors: netlist extracted model
	for corner in $(subst $(comma), ,$(IIP2_CORNERS)); do \
	    OMP_NUM_THREADS=1 $(SIGNOFF) sim benches/model/model_check.toml iip2_circuit --corner $$corner --samples 20 \
	        -j $(IIP2_CORES) --out build/iip2_transistors/$$corner/circuit || exit 1; \
	    OMP_NUM_THREADS=1 $(SIGNOFF) sim $(CONFIG) iip2 --corner $$corner --samples 20 -j $(IIP2_CORES) \
	        --out build/iip2_transistors/$$corner/model \
	        || echo "iip2-transistors: the model's runs at $$corner missed a row or failed; the record below needs every sample's figure"; \
	done
	@mkdir -p doc/records
	tclsh records/iip2-transistors.tcl build/iip2_transistors 20 $(IIP2_RECORD) doc/records/iip2_transistors.csv

# two-tone IIP2 with the HBT draws of one device group at a time, outside CI
# (six samples, eight groups each: about 250 CPU-minutes)
iip2-mechanism: netlist extracted
	OMP_NUM_THREADS=1 $(SIGNOFF) sim benches/model/mechanism.toml iip2_groups --corner tt --samples 6 \
	    -j $(IIP2_CORES) --out build/iip2_mechanism

# two-tone IIP2 of the nominal circuit with one tail device stepped, at tt and
# slow, with the tails, the pairs' beta and base resistance, or the LO path's
# speed changed, outside CI (about 6 CPU-minutes a run)
iip2-tail-step: netlist extracted
	for case in "case1" "case2 --at ideal_tails=1" "case3_beta --at pair_ibei=1.19" "case3_rb --at pair_rb=0.961" \
	        "case4 --at freq_scale=10" "case4_ideal --at freq_scale=10 --at ideal_tails=1"; do \
	    set -- $$case; name=$$1; shift; \
	    OMP_NUM_THREADS=1 $(SIGNOFF) sim benches/model/mechanism/tail_step.toml iip2_tail_step --corner tt,slow \
	        --at step_area=1,1.1 "$$@" -j $(IIP2_CORES) --out build/h_mech/$$name || exit 1; \
	done

# the same with one unit of pair A's LO device stepped in place of the tail,
# with the tail devices, with ideal sinks and ten times slower, outside CI
iip2-pair-step: netlist extracted
	for case in "pair_case1" "pair_case2 --at ideal_tails=1" "pair_case4 --at freq_scale=10"; do \
	    set -- $$case; name=$$1; shift; \
	    OMP_NUM_THREADS=1 $(SIGNOFF) sim benches/model/mechanism/tail_step.toml iip2_tail_step --corner tt,slow \
	        --at step_area=1 --at pair_step_area=1,2 "$$@" -j $(IIP2_CORES) --out build/h_mech/$$name || exit 1; \
	done

# the model's charge term: the nominal circuit's two tones on the transistors
# and on the model without the term, as it is, with a pair-unit step and with
# a tail step, at each corner, outside CI (9 runs of about 7 CPU-minutes);
# writes model/charge.csv, which the model bench reads
CHARGE_CORNERS ?= tt,slow,fast
charge: netlist extracted model
	OMP_NUM_THREADS=1 $(SIGNOFF) sim benches/model/charge.toml charge_nominal charge_pair charge_tail \
	    --corner $(CHARGE_CORNERS) -j $(IIP2_CORES) --out build/charge
	tclsh records/charge.tcl build/charge $(CHARGE_CORNERS) model/charge.csv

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

build/layout/core_merged.spice: build/layout/core.gds build/spice/core.spice layout/merge_extracted.tcl
	$(SIGNOFF) extract signoff/core.toml core
	tclsh layout/merge_extracted.tcl build/extracted/core.spice $@

# datasheet sweeps, records and plots, outside CI
CORES        ?= 2
SWEEPS       := build/sweeps
SWEEP_CONFIG := benches/sweeps/sweeps.toml
SWEEP_SIM    := OMP_NUM_THREADS=1 $(SIGNOFF) sim $(SWEEP_CONFIG)
LO_POINTS    := 0.15,0.21,0.3,0.42,0.6

# the trim and IIP2 records read a sign-off run's mismatch samples
SIGNOFF_RUN  ?= build/signoff/priham
SAMPLES      ?= 20

COMMA := ,

# signoff sim exits 1 when a sign-off row is unmet at a swept point, which
# can happen at the drive and temperature extremes, so its status is shown
# and the records judge the runs instead (a failed run leaves no figure or
# an error line).
sweep = $(SWEEP_SIM) $(1) -j $(CORES) --out $(SWEEPS)/$(2) \
	    || echo "sweeps: signoff sim exited $$? for $(2), an unmet row or a failed run; the records check every run"

PLOTS := $(addprefix doc/,gain_lo.png gain_temp.png nf_lo.png trim.png iip2.png)

define sweep_records
	tclsh records/records.tcl -generator "make sweeps" -config $(SWEEP_CONFIG) \
	    -out doc/records/gain_lo.csv -bench conversion -figures gain_db -columns "temp lo_amp" \
	    -corners tt,slow,fast -at lo_amp=$(LO_POINTS) $(SWEEPS)/conversion_lo
	tclsh records/records.tcl -generator "make sweeps" -config $(SWEEP_CONFIG) \
	    -out doc/records/gain_temp.csv -bench conversion -figures gain_db -columns "temp lo_amp" \
	    -corners tt -at temp=-20 $(SWEEPS)/conversion_temp_tt -at lo_amp=0.3 $(SWEEPS)/conversion_lo \
	    -at temp=85 $(SWEEPS)/conversion_temp_tt \
	    -corners slow -at lo_amp=0.3 $(SWEEPS)/conversion_lo -at temp=27,85 $(SWEEPS)/conversion_temp_slow \
	    -corners fast -at temp=-20,27 $(SWEEPS)/conversion_temp_fast -at lo_amp=0.3 $(SWEEPS)/conversion_lo
	tclsh records/records.tcl -generator "make sweeps" -config $(SWEEP_CONFIG) \
	    -out doc/records/nf_lo.csv -bench noise -figures "nf_dsb_db frozen_gain_db" -columns "temp lo_amp" \
	    -corners tt -at lo_amp=$(LO_POINTS) $(SWEEPS)/noise_lo
endef

define signoff_records
	tclsh records/records.tcl -generator "make records" -config signoff/priham.toml \
	    -out doc/records/trim.csv -bench trim -figures "offset_before_mv offset_after_mv trim_code" -columns seed \
	    -corners tt -samples $(SAMPLES) $(SIGNOFF_RUN)
	tclsh records/records.tcl -generator "make records" -config signoff/priham.toml \
	    -out doc/records/iip2.csv -bench iip2 -figures iip2_dbm -columns seed \
	    -corners tt,slow,fast -samples $(SAMPLES) $(SIGNOFF_RUN)
endef

# conversion gain and noise against LO drive and temperature
# The corner's own temperature at nominal LO comes from the LO sweep, so the
# temperature runs leave it out.
sweeps: netlist extracted
	$(call sweep,conversion --corner tt$(COMMA)slow$(COMMA)fast --at lo_amp=$(LO_POINTS),conversion_lo)
	$(call sweep,conversion --corner tt --at temp=-20$(COMMA)85,conversion_temp_tt)
	$(call sweep,conversion --corner slow --at temp=27$(COMMA)85,conversion_temp_slow)
	$(call sweep,conversion --corner fast --at temp=-20$(COMMA)27,conversion_temp_fast)
	$(call sweep,noise --corner tt --at lo_amp=$(LO_POINTS),noise_lo)
	$(sweep_records)

# trim and IIP2 records from a sign-off run's samples: make records SIGNOFF_RUN=DIR
records:
	$(signoff_records)

# datasheet curves from the records, and the layout picture
plots: layout $(PLOTS)
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core_layout.png

doc/%.png: doc/plots/%.gp doc/records/%.csv doc/plots/style.gp
	gnuplot -e "record = 'doc/records/$*.csv'; output = '$@'" $<

# product Tcl tests
check:
	tclsh tests/run.tcl

signoff: netlist extracted model
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
