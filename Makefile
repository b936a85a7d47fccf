# roamod build, tests and sign-off

SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/roamod.toml
EYE_RUN := build/signoff/roamod.sim.eye/spec/eye/typ

.PHONY: all netlist layout probes test eye signoff prbs clean

all: netlist layout

# flat netlist of the driver, for runs by hand
netlist: build/roamod.spice

build/roamod.spice: ip/*.sp
	mkdir -p build
	cat ip/input_buffer.sp ip/preamp.sp ip/output_stage.sp ip/tail_dac.sp ip/anode_dac.sp \
	    ip/dummy_load.sp ip/bias.sp ip/anode_replica.sp ip/vcsel_driver.sp > $@

# drawn blocks, from the kit's PCells
LAYOUTS := output_stage tail_dac

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py $@

# layout snapshots for the documents
doc/output_stage_layout.png: build/gds/output_stage.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@

# regenerate the committed V_CE probes of every npn13G2 and of the current-setting ones
probes:
	tclsh scripts/npn_probes.tcl benches/npn_save.inc benches/npn_vce.inc
	tclsh scripts/current_sources.tcl benches/current_sources_save.inc benches/current_sources_vce.inc

# regenerate the committed PRBS7 source file
prbs:
	tclsh scripts/prbs.tcl

test:
	tclsh tests/run_tcl.tcl
	python3 tests/run_python.py

# the main job: 25 Gb/s eye at typical, with its figures and plot
eye:
	$(SIGNOFF) sim $(CONFIG) eye --corner typ
	tclsh scripts/plot_eye.tcl $(EYE_RUN) doc/eye_typ.png "roamod 25 Gb/s PRBS7 eye, typ, schematic"

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# layout snapshot of the tail DAC
doc/tail_dac_layout.png: build/gds/tail_dac.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@

# crossed corners inside the specification's ranges, outside CI
.PHONY: crossed
crossed:
	tclsh crossed/run.tcl build/crossed/run

# datasheet plots from a sign-off run folder
# plot_eye.tcl writes its folded record beside the record it reads, so the 32 Gb/s eye is drawn from a copy.
FIGURES_RUN ?= build/signoff/roamod
FIGURES_RUN_NAME ?= $(FIGURES_RUN)
FIGURES_AC_RUN ?= $(FIGURES_RUN)
FIGURES_AC_RUN_NAME ?= $(FIGURES_RUN_NAME)
FIGURES_WORK ?= build/plots
EYE32_RUN := $(FIGURES_RUN)/spec/eye/typ_gbps_32

.PHONY: figures
figures:
	tclsh scripts/plot_ac.tcl $(FIGURES_AC_RUN) doc/ac_response.png "$(FIGURES_AC_RUN_NAME)"
	tclsh scripts/plot_dac.tcl $(FIGURES_RUN) mod doc/mod_dac.png "$(FIGURES_RUN_NAME)"
	tclsh scripts/plot_dac.tcl $(FIGURES_RUN) bias doc/bias_dac.png "$(FIGURES_RUN_NAME)"
	tclsh scripts/plot_trim.tcl $(FIGURES_RUN) doc/trim_samples.png "$(FIGURES_RUN_NAME)"
	rm -rf $(FIGURES_WORK)/eye32 && mkdir -p $(FIGURES_WORK)/eye32
	cp $(EYE32_RUN)/eye.par $(EYE32_RUN)/eye.dat $(FIGURES_WORK)/eye32/
	tclsh scripts/plot_eye.tcl $(FIGURES_WORK)/eye32 doc/eye32_typ.png \
	    "roamod 32 Gb/s PRBS7 eye, typ (extracted core), run $(FIGURES_RUN_NAME)"

# eye crossing after trim over the crossing row's samples, outside CI
CROSSING_OUT ?= build/datasheet/crossing_trimmed

.PHONY: crossing_trimmed
crossing_trimmed:
	$(SIGNOFF) sim datasheet/roamod.toml eye_trimmed --corner typ -j 2 --out $(CROSSING_OUT)

# PRBS15 eyes of the Verilog-A model at every corner and at 25 and 32 Gb/s, outside CI
.PHONY: model_eyes
model_eyes:
	mkdir -p build/model_eyes
	tclsh scripts/prbs.tcl -order 15 build/model_eyes/prbs15.inc
	python3 -m model.eyes build/model_eyes

# datasheet tables from the sign-off runs under build/signoff
DATASHEET_RUN ?= $(error give DATASHEET_RUN, the name of the run that made build/signoff)

.PHONY: datasheet
datasheet:
	python3 scripts/datasheet_table.py --run $(DATASHEET_RUN) > doc/datasheet_table.rst.new
	python3 scripts/datasheet_table.py --run $(DATASHEET_RUN) --part trim > doc/datasheet_trim.rst.new
	mv doc/datasheet_table.rst.new doc/datasheet_table.rst
	mv doc/datasheet_trim.rst.new doc/datasheet_trim.rst

# mismatch spread of the crossing and the trim at their worst corners, outside CI
MISMATCH_OUT ?= build/datasheet/mismatch
MISMATCH_SAMPLES ?= 100
MISMATCH_JOBS ?= 3
MISMATCH_EYE_CORNER := slow_hot
MISMATCH_TRIM_CORNER := slow_cold

.PHONY: mismatch
mismatch:
	$(SIGNOFF) sim datasheet/mismatch.toml eye --corner $(MISMATCH_EYE_CORNER) --samples $(MISMATCH_SAMPLES) \
	    -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT)/eye
	$(SIGNOFF) sim datasheet/mismatch.toml trim --corner $(MISMATCH_TRIM_CORNER) --samples $(MISMATCH_SAMPLES) \
	    -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT)/trim
	python3 scripts/mismatch_stats.py --config datasheet/mismatch.toml --samples $(MISMATCH_SAMPLES) \
	    $(MISMATCH_OUT)/eye/spec/values.csv $(MISMATCH_OUT)/trim/spec/values.csv > $(MISMATCH_OUT)/statistics.rst.new
	mv $(MISMATCH_OUT)/statistics.rst.new $(MISMATCH_OUT)/statistics.rst
	cat $(MISMATCH_OUT)/statistics.rst
