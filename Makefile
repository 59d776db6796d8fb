# ----------------------------------------------------------------------------
# Makefile  Kisora netlists, tests and benches
# ----------------------------------------------------------------------------

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/kisora.toml

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/sch/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps netlists layout layout-plot test signoff loop clean tables loop-noise-plot

all: netlists

# ---- leaf cells from xschem -------------------------------------------------
# xschem exits 1 without a netlist when HOME has no .xschem folder. cells/ is
# on the symbol path so that a parent finds dff.sym.
netlists: $(NETLISTS)

build/sch/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	    --rcfile $(XSCHEMRC) -o $(abspath $(dir $@)) $<
	@test -s $@

# ---- drawn bank and varactors ----------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vco_caps.mag build/joined/vco_caps.spice

# The script draws into an empty folder, since Magic would load an old copy.
build/layout/vco_caps.mag: layout/vco_caps.tcl
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null
	@test -s $@

# Magic's extraction with each transistor's fingers joined into one device,
# which the benches simulate in place of one device a finger.
build/joined/vco_caps.spice: build/layout/vco_caps.mag kisora/fingers.py
	signoff extract signoff/vco_caps.toml vco_caps
	$(PYTHON) -m kisora.fingers build/extracted/vco_caps.spice $@

# Writes doc/plots/vco_caps_layout.png from the GDS that signoff extract wrote for layout.
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/extracted/vco_caps.gds doc/plots/vco_caps_layout.png

# ---- tests and sign-off -----------------------------------------------------
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

test: deps
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run $(CONFIG)

# main job: the closed loop at the typical corner, its log shown as it grows
loop: deps netlists layout
	$(PYTHON) -m kisora.follow $(CONFIG) loop --corner tt

clean:
	rm -rf build

# ---- VCO inductance sweep ---------------------------------------------------
# Writes doc/plots/inductance_sweep.png and prints the chosen coil and core.
sweep: netlists
	$(PYTHON) -m kisora.sweep

# ---- VCO and loop tables ---------------------------------------------------
# Runs the model bench at tt, slow and fast, writes tests/cases/vco_table_*.txt
# and chooses the pump codes of rtl/pump_codes.svh from them.
tables: deps netlists layout
	$(PYTHON) -m kisora.tables

# ---- calibration logic -----------------------------------------------------
# pll_ctrl with the loop models in Icarus, on the committed VCO tables.
.PHONY: logic
logic:
	signoff sim $(CONFIG) logic

# ---- logic flow ------------------------------------------------------------
# pll_ctrl through the stock OpenROAD flow in build/flow, as the flow bench runs
# it, and doc/plots/pll_ctrl_layout.png from its GDS.
FLOW_GDS := build/flow/results/sky130hd/pll_ctrl/base/6_final.gds

.PHONY: flow-plot
$(FLOW_GDS): rtl/pll_ctrl.sv rtl/pll_sync.sv rtl/pump_codes.svh $(wildcard flow/*)
	$(PYTHON) -m kisora.benches.flow

flow-plot: $(FLOW_GDS)
	$(PYTHON_EXE) flow/plot.py $(FLOW_GDS) doc/plots/pll_ctrl_layout.png

# ---- locked-loop phase noise -----------------------------------------------
# Writes doc/plots/loop_phase_noise.png from the loop_phase_noise.txt that the
# model bench wrote in its tt run folder; CAPTION names that run.
NOISE_RUN ?= build/signoff/kisora.sim.model/spec/model/tt
CAPTION   ?= signoff sim signoff/kisora.toml model --corner tt
.PHONY: loop-noise-plot
loop-noise-plot: deps
	$(PYTHON) -m kisora.plot_loop_noise --run $(NOISE_RUN) --caption "$(CAPTION)"

# ---- corner crossings ------------------------------------------------------
# Outside CI. Each block's shortest bench at the ten crossings, two runs at a
# time, then the tables of doc/crossings.rst from build/crossings/results.txt.
# BLOCKS=, BENCHES= or CASES= picks a subset: make crossings BLOCKS=cmlbuf
.PHONY: crossings
crossings: deps netlists layout
	$(PYTHON) -m kisora.crossings run --blocks '$(BLOCKS)' --benches '$(BENCHES)' --cases '$(CASES)'; \
	status=$$?; $(PYTHON) -m kisora.crossings doc && exit $$status
