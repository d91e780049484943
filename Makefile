# baytap build, simulation and checks

SHELL := /bin/bash
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
ROOT := $(CURDIR)
BUILD := build
CORNER ?= tt
TEMP_tt := 27
TEMP_ss := -40
TEMP_ff := 85
VDD_tt := 1.2
VDD_ss := 1.08
VDD_ff := 1.32
TEMP ?= $(TEMP_$(CORNER))
VDD ?= $(VDD_$(CORNER))

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := inbuf tapdac shunit ota cmfb trimdac comparator phasegen bias
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
COSIM := $(BUILD)/cal_cosim.so
GDS := $(BUILD)/gds/ota.gds $(BUILD)/gds/cmfb.gds
MERGED := $(BUILD)/merged/ota.spice $(BUILD)/merged/cmfb.spice
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
PASSIVE_tt := typ
PASSIVE_ss := wcs
PASSIVE_ff := bcs
C0 ?= 15
C1 ?= -8
C2 ?= 4
C3 ?= -2

.PHONY: all cells cosim gds merged layout sim cal crossings model yield plots datasheet logic-supply check clean

all: cells cosim gds merged

cells: $(NETLISTS)

# netlist one leaf cell
# xschem comments out the top cell's .subckt, its continuation lines and .ends, so they are restored here.
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(abspath $(@D)) $< > $(@D)/$*.xschem.log 2>&1
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e '/^\.subckt /{:a;n;s/^\*+/+/;ta}' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

# build the co-simulation library once
cosim: $(COSIM)

$(COSIM): rtl/cal_cosim.v rtl/cal_sar.sv
	@mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && rm -rf cal_cosim_obj_dir && ngspice vlnggen $(ROOT)/rtl/cal_cosim.v $(ROOT)/rtl/cal_sar.sv > vlnggen.log 2>&1
	cp $(BUILD)/cosim/cal_cosim.so $@

# draw the summing core (ota, cmfb) into build/gds
# Magic exits 0 even when its script fails, so the script exits 1 by itself on an error.
gds: $(GDS)

$(GDS) &: layout/draw.tcl
	@mkdir -p $(BUILD)/gds
	PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl > $(BUILD)/gds/draw.log 2>&1 || { tail -20 $(BUILD)/gds/draw.log; exit 1; }

# extract the core finger by finger into build/extracted and merge parallel fingers into build/merged
# signoff copies a configuration's own netlist in place of extracting, so Magic's netlist is asked for
# through layout/fingers.toml, which names none.
merged: $(MERGED)

$(MERGED) &: $(GDS) $(BUILD)/cells/ota.spice $(BUILD)/cells/cmfb.spice layout/merge.py layout/fingers.toml
	@mkdir -p $(BUILD)/merged
	signoff extract layout/fingers.toml ota cmfb --out $(BUILD)/merged/extract
	for cell in ota cmfb; do python3 layout/merge.py $(BUILD)/extracted/$$cell.spice $(BUILD)/merged/$$cell.spice || exit 1; done

# draw the core, plot it, sign it off from its extraction, and print the extracted settle figure
# The plot needs a Python with the klayout module, named by PYTHON_EXE on the chip machines.
layout: cells gds merged
	$${PYTHON_EXE:-python3} layout/plot.py
	signoff run signoff/sumcore.toml
	@echo "extracted summing core, settle_error at each corner:"
	@grep '^settle_error,' $(BUILD)/signoff/sumcore/spec/values.csv

# run one deck outside signoff at CORNER, TEMP and VDD
# The deck keeps its title; models, temperature and supply go in under it.
# Copy the SPICE levels to build/spice with $$ROOT filled in. The decks' ../spice includes find them there first.
define run_deck
	@mkdir -p $(BUILD)/$(1) $(BUILD)/spice
	for file in spice/*.sp; do sed 's|\$$ROOT|$(ROOT)|g' $$file > $(BUILD)/spice/$$(basename $$file); done
	{ cat $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit; \
	  echo "set num_threads=1"; \
	  echo "setcs sourcepath = ( \$$sourcepath $(ROOT)/tb $(ROOT)/spice )"; } > $(BUILD)/$(1)/.spiceinit
	{ head -n 1 $(2); \
	  for section in MOSlv:mos_$(CORNER) MOShv:mos_$(CORNER) CAP:cap_$(PASSIVE_$(CORNER)) RES:res_$(PASSIVE_$(CORNER)); do \
	    echo ".lib $(MODELS)/corner$${section%%:*}.lib $${section#*:}"; done; \
	  echo ".temp $(TEMP)"; echo ".param vdd=$(VDD)"; \
	  echo ".option seed=1 method=gear reltol=1e-4"; \
	  for cell in $(NETLISTS); do echo ".include $(ROOT)/$$cell"; done; \
	  tail -n +2 $(2) | sed 's|\$$ROOT|$(ROOT)|g'; \
	  echo "$(3)"; } > $(BUILD)/$(1)/run.sp
	@cd $(BUILD)/$(1) && { ngspice -b run.sp > run.log 2>&1 & pid=$$!; start=$$SECONDS; \
	  while sleep 20; kill -0 $$pid 2>/dev/null; do \
	    tr '\r' '\n' < run.log | awk -v minutes=$$(( (SECONDS - start) / 60 )) \
	      '/Reference value/ {time = $$4} END {if (time) printf "$(1): %.1f ns simulated after %d min\n", time * 1e9, minutes}'; \
	  done; wait $$pid; } || { tail -20 run.log; exit 1; }
	@! grep -E "^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|Cannot open|failed to load" $(BUILD)/$(1)/run.log
endef

# whole equalizer, one code on each tap, impulse response
# A full-scale pair comes first and gives the common gain that the ideal weights scale with.
sim: cells
	@[ -n "$(VDD_$(CORNER))" ] || { echo "CORNER must be tt, ss or ff"; exit 1; }
	@mkdir -p $(BUILD)/sim
	@echo "sim: corner $(CORNER) (passives $(PASSIVE_$(CORNER))), $(TEMP) C, VDD $(VDD) V, codes $(C0) $(C1) $(C2) $(C3)"
	python3 scripts/stimulus.py --sim $(C0) $(C1) $(C2) $(C3) $(BUILD)/sim/sim_stim.inc
	$(call run_deck,sim,tb/sim.sp,)
	@echo "impulse response at corner $(CORNER), $(TEMP) C, VDD $(VDD) V, codes $(C0) $(C1) $(C2) $(C3):"
	@python3 scripts/weights.py sim $(C0) $(C1) $(C2) $(C3) $(BUILD)/sim/taps.dat

# wake-up with the calibration logic
# The search is printed from the record: each OTA's code after every decision, then DONE and ready from EN.
cal: cells cosim
	@[ -n "$(VDD_$(CORNER))" ] || { echo "CORNER must be tt, ss or ff"; exit 1; }
	@echo "cal: corner $(CORNER) (passives $(PASSIVE_$(CORNER))), $(TEMP) C, VDD $(VDD) V, codes 15 -8 4 -2, 0.4 Vpp square over 10 periods, EN released with PP high"
	$(call run_deck,cal,tb/wake.sp,)
	@python3 scripts/wake.py $(BUILD)/cal/wake.dat

# fit the model from the block runs of one corner, and compare it with one impulse pair
# CORNER tt, ss and ff name the sign-off corners tt, ss_cold and ff_hot, whose supply,
# temperature and passives the block runs take.
SIGNOFF_CORNER_tt := tt
SIGNOFF_CORNER_ss := ss_cold
SIGNOFF_CORNER_ff := ff_hot
MODEL_RUN = $(BUILD)/model/$(1)/spec/model/$(SIGNOFF_CORNER_$(1))

model: cells merged
	@[ -n "$(SIGNOFF_CORNER_$(CORNER))" ] || { echo "CORNER must be tt, ss or ff"; exit 1; }
	signoff sim signoff/baytap.toml model --corner $(SIGNOFF_CORNER_$(CORNER)) --out $(BUILD)/model/$(CORNER)
	@python3 model/report.py $(call MODEL_RUN,$(CORNER))/fit.json

# calibrate the model over 10,000 fixed-seed mismatch draws at each corner
# A corner's fit is made first where make model has not run there.
yield: cells merged
	@for corner in tt ss ff; do \
	  [ -f $(BUILD)/model/$$corner/spec/model/*/fit.json ] || $(MAKE) --no-print-directory model CORNER=$$corner || exit 1; \
	done
	python3 model/calibration_yield.py $(BUILD)/model/yield.json $(foreach corner,tt ss ff,$(call MODEL_RUN,$(corner))/fit.json)

# route the calibration logic and write its supply currents to spice/logic_supply.sp
# flow/run.sh fails while that file disagrees with its power reports, so here it writes the file instead.
LOGIC_POWER := $(BUILD)/flow/power_typ.rpt $(BUILD)/flow/power_slow.rpt $(BUILD)/flow/power_fast.rpt

$(LOGIC_POWER) &: rtl/cal_sar.sv flow/run.sh flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl)
	bash flow/run.sh --write-supply

logic-supply: $(LOGIC_POWER)
	python3 scripts/logic_power.py write $(LOGIC_POWER) spice/logic_supply.sp

# plot the last signoff run of signoff/baytap.toml, make cal and the model into doc/
plots:
	python3 scripts/plots.py

# collect every figure of the last signoff runs and the model into doc/datasheet.md
datasheet: plots
	python3 scripts/datasheet.py

# block benches at the crossings of the ranges, outside CI
# Each run is one ngspice thread; the table goes to doc/crossings.md.
crossings: cells
	python3 scripts/crossings.py

# tests, then every configuration in signoff/
check: all
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
