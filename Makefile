# pirouette-pa build and verification

PDK_ROOT ?= /opt/pdk
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := pa_power_stage pa_driver pa_bias pa_level_shifter pa_bias_ready
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SEQUENCER := build/rtl/pa_sequencer.vvp
MERGED := build/extracted/pa_power_stage_merged.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

# Benches started by signoff run python3 from PATH, so the venv goes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

BENCHES := large_signal stability wake quiescent power_down input_match wake_iref_off wake_reenable bias_ready_threshold model ringing

.PHONY: all build venv test pytest signoff typ corners crossings flow $(BENCHES) sequencer model_forms load_mismatch backoff datasheet stability_minima metal stage_paths clean

all: build

# Python environment of every target that runs Python
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# Leaf netlists from xschem, sequencer for d_cosim, drawn power stage
build: venv $(NETLISTS) $(SEQUENCER) build/layout/pa_power_stage.gds $(MERGED)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

# Power stage from its Magic script. Magic can exit 0 after a failed script,
# so a stale GDS is removed first and a missing one is an error.
.PHONY: layout pex layout_png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/pa_power_stage.gds

build/layout/pa_power_stage.gds: layout/pa_power_stage.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	@test -s $@ || { cat $(@D)/magic.log; echo "error: magic wrote no $@" >&2; exit 1; }

# Extracted netlist of the power stage, and a copy with its fingers merged
# that the amplifier's transients simulate
$(MERGED): build/layout/pa_power_stage.gds build/xschem/pa_power_stage.spice layout/merge_fingers.py | venv
	signoff extract signoff/pa_power_stage.toml pa_power_stage
	$(PYTHON) layout/merge_fingers.py build/extracted/pa_power_stage.spice $@

# Wiring capacitance of the extracted stage
pex: $(MERGED)
	$(PYTHON) layout/wiring.py build/extracted/pa_power_stage.spice

layout_png: build/layout/pa_power_stage.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/pa_power_stage_layout.png

$(SEQUENCER): rtl/pa_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s pa_sequencer -o $@ $<

# Everything from source, then sign-off. The datasheet of the run goes under
# build/, so that the test leaves the working tree as it found it.
test: build pytest signoff
	$(PYTHON) -m pirouette_pa.datasheet --run build/signoff --out build/datasheet
	@echo "== signoff/pending"
	@cat signoff/pending

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# Benches at one corner while designing (CORNER=ss_hot and so on)
typ: build
	signoff sim signoff/pa.toml large_signal stability quiescent power_down input_match wake --corner $(CORNER) --samples 0

$(BENCHES): build
	signoff sim signoff/pa.toml $@ --corner $(CORNER)

# Sequencer testbenches in Icarus, once, since they simulate no corner
sequencer:
	signoff sim signoff/pa.toml sequencer

# Model bench at tt with its 16-QAM burst at 6 dB back-off, and the spectrum plotted
backoff: build
	signoff sim signoff/pa.toml model --corner tt --out build/backoff
	$(PYTHON) -m pirouette_pa.plots backoff build/backoff/spec/model/tt build/backoff/backoff_spectrum.png

# doc/datasheet.rst and its plots from the sign-off run that make test leaves,
# the one target that rewrites them
datasheet: venv
	@test -f build/signoff/pa/report.json || { echo "error: no sign-off run in build/signoff (make test runs it)" >&2; exit 1; }
	$(PYTHON) -m pirouette_pa.datasheet --run build/signoff --out doc

# Every bench at every corner of the locked limits
corners: build
	signoff run signoff/pa.toml --only spec

# Shortest benches once at the crossings outside the locked corners, and the
# typical neutralization and lead variants, into doc/crossings.rst
crossings: build
	$(PYTHON) crossings/run.py

# Sequencer through the stock OpenROAD flow on sky130hd, with its slack and
# routing figures
flow:
	python3 flow/run.py build/flow

# benches/NAME.toml's bench NAME at each of the corners on one core each, into
# build/NAME/CORNER, failing if any run fails
define corners_in_parallel
	rm -rf build/$(1)
	@jobs=""; for corner in $(2); do \
		signoff sim benches/$(1).toml $(1) --corner $$corner -j 1 \
			--out build/$(1)/$$corner > build/$(1).$$corner.log 2>&1 & \
		jobs="$$jobs $$!"; \
	done; status=0; for job in $$jobs; do wait $$job || status=1; done; \
	cat build/$(1).*.log; exit $$status
endef

# AM-AM forms of the model against dense transistor sweeps at the five corners,
# into doc/model_forms.rst
MODEL_FORMS_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
model_forms: build
	$(call corners_in_parallel,model_forms,$(MODEL_FORMS_CORNERS))
	$(PYTHON) benches/model_forms.py --report build/model_forms doc/model_forms.rst

# pa_top into VSWR 2:1 and 3:1 loads at eight phases, at the matched 14 dBm
# drive, into doc/load_mismatch.rst (three corners on one core each)
LOAD_MISMATCH_CORNERS := tt ss_hot ff_hot
load_mismatch: build
	$(call corners_in_parallel,load_mismatch,$(LOAD_MISMATCH_CORNERS))
	$(PYTHON) benches/load_mismatch.py --report build/load_mismatch doc/load_mismatch.rst \
		$$(git describe --always --dirty)

# Both stability benches at the five corners, with the terms of mu at each
# minimum, into doc/stability_minima.rst
stability_minima: build
	$(PYTHON) -m pirouette_pa.stability_minima

# Effective paths, layer shares and current density of the drawn stage from
# its RC extraction, with pa_core's resistance beside them
metal: build
	signoff sim signoff/pa_power_stage.toml power_stage_metal --out build/metal

# spice/pa_stage_paths.spice from the layer shares of the last make metal
stage_paths: venv
	$(PYTHON) -m pirouette_pa.stage_paths

clean:
	rm -rf build
