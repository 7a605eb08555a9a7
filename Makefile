# pirouette-pa build and verification

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := pa_power_stage pa_driver pa_bias pa_level_shifter pa_bias_ready
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SEQUENCER := build/rtl/pa_sequencer.vvp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all build test pytest signoff typ corners stability wake quiescent power_down input_match large_signal wake_iref_off wake_reenable clean

all: build

# Leaf netlists from xschem, sequencer for d_cosim
build: $(NETLISTS) $(SEQUENCER) build/layout/pa_power_stage.gds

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

# Extracted netlist of the power stage, with its wiring capacitance
pex: build/layout/pa_power_stage.gds build/xschem/pa_power_stage.spice
	signoff extract signoff/pa_power_stage.toml pa_power_stage
	$(PYTHON) layout/wiring.py build/extracted/pa_power_stage.spice

layout_png: build/layout/pa_power_stage.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/pa_power_stage_layout.png

$(SEQUENCER): rtl/pa_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s pa_sequencer -o $@ $<

# Everything from source, then sign-off
test: build pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# Benches at one corner while designing (CORNER=ss_hot and so on)
typ: build
	signoff sim signoff/pa.toml large_signal stability quiescent power_down input_match wake --corner $(CORNER) --samples 0

large_signal stability wake quiescent power_down input_match wake_iref_off wake_reenable: build
	signoff sim signoff/pa.toml $@ --corner $(CORNER)

# Every bench at every corner of the locked limits
corners: build
	signoff run signoff/pa.toml --only spec

clean:
	rm -rf build
