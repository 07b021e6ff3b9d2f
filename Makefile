# VGA build, simulation and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home

CELLS := balun ota_core ota_net combiner bias
WRITERS := balun_sch bias_sch
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all schematics netlists sim test unit signoff crossings compression clean

all: schematics netlists

# Write the generated schematics afresh; sign-off compares them with the
# committed ones in cells/
schematics:
	@mkdir -p build/sch
	for writer in $(WRITERS); do tclsh cells/$$writer.tcl build/sch || exit 1; done

netlists: $(NETLISTS)

# Netlist one leaf cell; xschem runs with a home in build/, because it exits 1
# with no netlist when ~/.xschem is missing and writes it at / when HOME is empty
build/%.spice: cells/%.sch | build
	@mkdir -p $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build -N $*.spice $<
	@test -s $@

build:
	mkdir -p build

# Main job: gain steps and the 2 GHz gain at both control ends, typical corner
# signoff sim judges the rows held at 1.08 V only (step_cm_high, ota_output_cm)
# at tt as well and exits 1, so its status is not taken here; read its rows
sim: all
	-signoff sim signoff/vga.toml function --corner tt --samples 0
	-signoff sim signoff/vga.toml sparam --corner tt --samples 0
	@echo "2 GHz gain, transient at -30 dBm:"
	@grep -h '^gain_low_db\|^gain_high_db' build/signoff/vga.sim.function/spec/function/tt/run.log
	@echo "2 GHz gain, AC, VCTRL 0.3 V and 0.9 V:"
	@grep -h '^gain_db' build/signoff/vga.sim.sparam/spec/sparam/tt_vctrl_0.3/run.log \
	  build/signoff/vga.sim.sparam/spec/sparam/tt_vctrl_0.9/run.log

unit:
	tclsh tests/run_tests.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Crossings of the ranges, outside CI; writes doc/crossings.md
crossings: all
	tclsh tools/crossings.tcl

# Output compression at 2 GHz, maximum gain, typical corner, outside CI
compression: all
	signoff sim crossings/vga.toml compress --corner tt --samples 0
	cat build/signoff/vga-crossings.sim.compress/spec/compress/tt/compress_table.txt

test: all unit signoff

clean:
	rm -rf build
