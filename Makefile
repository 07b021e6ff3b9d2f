# VGA build, simulation and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)/.xschem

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

# Netlist one leaf cell; xschem exits 1 with no netlist when ~/.xschem is missing
build/%.spice: cells/%.sch | build
	@mkdir -p $(XSCHEM_HOME)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build -N $*.spice $<
	@test -s $@

build:
	mkdir -p build

# Main job: gain step and 2 GHz gain at both control ends, typical corner
sim: all
	signoff sim signoff/vga.toml function --corner tt --samples 0
	signoff sim signoff/vga.toml sparam --corner tt --samples 0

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
