# ==============================================================================
# Makefile  builds, simulates and signs off microcache-halfbitline
# ==============================================================================

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON      ?= python3
BUILD       := build
CONFIG      := signoff/microcache.toml
CORNER      ?= tt
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# A macro-level ngspice run peaks near 3 GB, so signoff run starts no more
# runs than the available memory holds, and no more than the cores.
RUN_PEAK_KB ?= 3500000
JOBS        := $(shell awk -v peak=$(RUN_PEAK_KB) -v cores=$$(nproc) \
                 '/^MemAvailable:/ { n = int($$2 / peak); if (n > cores) n = cores; if (n < 1) n = 1; print n }' /proc/meminfo)

CELLS       := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    := $(CELLS:%=$(BUILD)/xschem/%.spice)
PLAIN       := $(CELLS:%=$(BUILD)/plain/%.spice)

.PHONY: all deps netlists benches rtl layout plots test bench signoff check crossings grid yield clean

all: deps netlists rtl layout

# Packages and tools every bench needs, checked as continuous integration does
deps:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
	@for tool in ngspice xschem yosys magic openroad signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# ------------------------------------------------------------------------------
# Schematics and netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS) $(PLAIN)

# xschem writes no netlist where HOME has no .xschem folder.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# Plain ngspice runs need the top .subckt and .ends uncommented.
$(BUILD)/plain/%.spice: $(BUILD)/xschem/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# ------------------------------------------------------------------------------
# Generated netlists and benches, kept in the tree
# ------------------------------------------------------------------------------

benches:
	$(PYTHON) spice/gen_netlists.py
	$(PYTHON) benches/gen_benches.py

# ------------------------------------------------------------------------------
# Controller for d_cosim, and its gate-level netlist for the timing benches
# ------------------------------------------------------------------------------

rtl: $(BUILD)/rtl/sram_ctrl_cosim.so $(BUILD)/rtl/sram_ctrl_gates.spice

# vlnggen names its library after a source ending in .v, so it is given a link.
$(BUILD)/rtl/sram_ctrl_cosim.so: rtl/sram_ctrl.sv rtl/sram_ctrl_cosim.sv
	@mkdir -p $(@D)
	rm -f $@
	ln -sf $(abspath rtl/sram_ctrl_cosim.sv) $(@D)/sram_ctrl_cosim.v
	cd $(@D) && ngspice vlnggen sram_ctrl_cosim.v $(abspath rtl/sram_ctrl.sv) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat $(@D)/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

$(BUILD)/rtl/sram_ctrl_gates.v: rtl/sram_ctrl.sv rtl/synth.tcl
	@mkdir -p $(@D)
	@command -v yosys >/dev/null || { echo "missing tool: yosys"; exit 1; }
	SYNTH_SOURCE=rtl/sram_ctrl.sv SYNTH_OUTPUT=$@ PDK_ROOT=$(PDK_ROOT) yosys -q -c rtl/synth.tcl -l $(@D)/synth.log > /dev/null

$(BUILD)/rtl/sram_ctrl_gates.spice: $(BUILD)/rtl/sram_ctrl_gates.v rtl/write_gates.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) rtl/write_gates.py $< $@

# ------------------------------------------------------------------------------
# The drawn column
# ------------------------------------------------------------------------------

COLUMN_LEAVES := sram_cell bl_precharge col_write sense_amp

layout: $(BUILD)/layout/column.gds $(BUILD)/column/column.spice $(BUILD)/leaf/sense_amp.gds

$(BUILD)/layout/column.gds: $(wildcard layout/*.tcl)
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl < /dev/null > $(@D)/column.log 2>&1
	@test -s $@ || { tail -40 $(@D)/column.log; echo "magic wrote no $@"; exit 1; }

# The sense amplifier alone, for the LVS of the leaf against its own schematic.
# It is drawn in a folder of its own, because the column saves its copy of the
# leaf beside column.gds.
$(BUILD)/leaf/sense_amp.gds: layout/sense_amp.tcl layout/block_draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	echo 'set ::layout_dir $(@D); source layout/sense_amp.tcl' | \
	    magic -dnull -noconsole -rcfile $(MAGICRC) > $(@D)/sense_amp.log 2>&1
	@test -s $@ || { tail -40 $(@D)/sense_amp.log; echo "magic wrote no $@"; exit 1; }

# The column's schematic for LVS, with its leaves
$(BUILD)/column/column.spice: spice/column.sp $(COLUMN_LEAVES:%=$(BUILD)/plain/%.spice)
	@mkdir -p $(@D)
	cat $^ > $@

# Pictures for the README and the datasheet. The read waveforms come from the
# access bench of the last whole run (make check), the model's curves from the
# records of make grid and make yield.
PLOT_ACCESS := build/signoff/microcache/spec/access/tt_vdd_1.5/blocks/access.txt

plots: all doc/column_layout.png doc/butterfly.png

doc/butterfly.png doc/read_waveforms.png doc/model_grid.png &: doc/plot_datasheet.py runs/grid.txt runs/yield.txt
	@test -s $(PLOT_ACCESS) || { echo "$(PLOT_ACCESS) is missing: run make check first"; exit 1; }
	signoff sim $(CONFIG) snm --corner ss_cold --samples 0 --out build/plots > build/plots.log 2>&1 || { cat build/plots.log; exit 1; }
	$(PYTHON) doc/plot_datasheet.py build/plots/spec/snm/ss_cold $(PLOT_ACCESS) runs/grid.txt runs/yield.txt doc

doc/column_layout.png: $(BUILD)/layout/column.gds doc/plot_layout.py
	@$(PYTHON) -c "import klayout.lay" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check klayout
	$(PYTHON) doc/plot_layout.py $< $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	@echo "signoff run -j $(JOBS), from the available memory"
	@for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

# Each block's shortest bench once at the crossings of the ranges, outside CI.
# The record keeps misses and failed runs too.
CROSSINGS        := signoff/crossings/crossings.toml
CROSSING_CORNERS := ss_cold_typical_passives,ff_hot_low_supply,sf_cold,fs_hot,ff_hot_high_passives,ss_cold_low_passives
CROSSING_BENCHES := snm sa_offset near_offset standby macro

crossings: all
	@mkdir -p runs
	@{ echo "make crossings, $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD)"; \
	   echo "The column is simulated extracted: $(CROSSINGS) includes $(CONFIG), which lists it with its layout."; \
	   echo "signoff sim -j $(JOBS) --out build/crossings $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS)"; \
	   echo; \
	   signoff sim -j $(JOBS) --out build/crossings $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) 2>&1; \
	   status=$$?; echo; echo "exit status $$status"; } | tee runs/crossings.txt

# The access model over the supply and temperature grid, and its read yield
# from fixed-seed mismatch runs, outside CI. Each model run holds about 1 GB.
# The records keep misses and failed runs too.
GRID         := signoff/grid/grid.toml
GRID_CORNERS := $(shell sed -n 's/^name *= *"\(tt_[^"]*\)"/\1/p' $(GRID) | paste -sd, -)
GRID_JOBS    := $(shell awk -v cores=$$(nproc) '/^MemAvailable:/ { n = int($$2 / 1300000); if (n > cores) n = cores; if (n < 1) n = 1; print n }' /proc/meminfo)

grid yield: all
	@mkdir -p runs
	@bench=$$( [ $@ = grid ] && echo access_model || echo read_yield ); \
	 { echo "make $@, $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD)"; \
	   echo "signoff sim -j $(GRID_JOBS) --out build/$@ $(GRID) $$bench --corner $(GRID_CORNERS)"; \
	   echo; \
	   signoff sim -j $(GRID_JOBS) --out build/$@ $(GRID) $$bench --corner $(GRID_CORNERS) 2>&1; \
	   status=$$?; echo; echo "exit status $$status"; } | tee runs/$@.txt

# The continuous integration entry point
check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# The controller's place and route
-include flow/flow.mk
