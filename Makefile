# VGA build, simulation and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python

CELLS := balun ota_core ota_net combiner bias
WRITERS := balun_sch bias_sch
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all schematics netlists layout extracted layout-png sim test unit signoff crossings corners unitcap representation compression datasheet clean

all: schematics netlists layout extracted

# Write the generated schematics afresh; sign-off compares them with the
# committed ones in cells/
schematics:
	@mkdir -p build/sch
	for writer in $(WRITERS); do tclsh cells/$$writer.tcl build/sch || exit 1; done

netlists: $(NETLISTS) build/ota_replicas.inc

# Replicas of the OTA devices for the headroom testbench
build/ota_replicas.inc: build/ota_core.spice tools/ota_replicas.tcl
	tclsh tools/ota_replicas.tcl $< $@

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

# OTA core layout: Magic draws it, then the resistor implant layers that
# Magic leaves out are added. Magic exits 0 on a script error, so the GDS is
# removed first and its absence is the failure.
layout: build/layout/ota_core.gds

build/layout/ota_core.gds: layout/ota_core.tcl layout/units.tcl layout/finish_gds.py | build
	@mkdir -p build/layout $(XSCHEM_HOME)
	rm -f build/layout/ota_core_magic.gds $@
	HOME=$(XSCHEM_HOME) magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_core.tcl \
	  > build/layout/magic.log 2>&1 < /dev/null
	@test -s build/layout/ota_core_magic.gds || \
	  { grep -i -B2 -A2 error build/layout/magic.log; echo "layout: Magic wrote no GDS"; exit 1; }
	$(PYTHON_EXE) layout/finish_gds.py build/layout/ota_core_magic.gds $@

# Extracted core for the VGA's testbenches: Magic's netlist, matched to the
# schematic by signoff extract, with its parallel fingers merged
extracted: build/ota_core_extracted.spice

build/ota_core_extracted.spice: build/layout/ota_core.gds build/ota_core.spice tools/merge_fingers.tcl
	signoff extract signoff/ota_core.toml ota_core
	tclsh tools/merge_fingers.tcl build/extracted/ota_core.spice $@

# Picture of the layout for the README, committed with this generator
layout-png: layout
	$(PYTHON_EXE) layout/render_png.py build/layout/ota_core.gds doc/ota_core_layout.png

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

# Verilog-A model fitted at one corner, for chip-level simulation
CORNER ?= tt
model: all
	signoff sim signoff/vga.toml model --corner $(CORNER) --out build/signoff/vga.model.$(CORNER)
	@mkdir -p build/model
	cp build/signoff/vga.model.$(CORNER)/spec/model/$(CORNER)/vga_params.spice build/model/vga_$(CORNER).spice
	cp build/signoff/vga.model.$(CORNER)/spec/model/$(CORNER)/vga.osdi build/model/vga.osdi
	@echo "model: build/model/vga.osdi and build/model/vga_$(CORNER).spice"

# Unit tests of the measurement code; the last line adds up every suite
UNIT_SUITES := tests/run_tests.tcl tests/p1db_tests.tcl tests/merge_tests.tcl tests/layout_rules_test.py
unit:
	PYTHON_EXE=$(PYTHON_EXE) tclsh tests/harness.tcl $(UNIT_SUITES)

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Crossings of the ranges, outside CI; writes doc/crossings.md
crossings: all
	tclsh tools/crossings.tcl

# The sparam testbench at one corner with the core merged into drawn units,
# as sign-off simulates it, and finger by finger as Magic extracts it
CORNER_REP ?= ss_cold
representation: all
	tclsh tools/fingers_vs_units.tcl $(CORNER_REP)

# Power and function testbenches over the whole operating range, outside CI;
# writes doc/corners.md
corners: all
	tclsh tools/corners.tcl

# One cascode unit drawn alone, extracted, and its gate and drain capacitance
# at 2 GHz compared in five netlist forms; outside CI. ngspice exits 0 after
# most deck errors, so the table's six rows are counted.
unitcap: build/layout/unit_cascode.gds
	signoff extract benches/unit/unit.toml unit_cascode
	@mkdir -p build/unit
	tclsh benches/unit/unit_forms.tcl build/extracted/unit_cascode.spice build/unit/unit_forms.spice
	sed 's|$$PDK_ROOT/$$PDK|$(PDK_ROOT)/ihp-sg13g2|g; s|$$PDK_ROOT|$(PDK_ROOT)|g' \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit > build/unit/.spiceinit
	cd build/unit && ngspice -b ../../benches/unit/unit_cap.sp > unit_cap.log 2>&1
	@if grep -i 'error' build/unit/unit_cap.log; then echo "unitcap: ngspice reported an error"; exit 1; fi
	@test "$$(grep -c -E '^(a|b|c|d|ec|ed) +[0-9]' build/unit/unit_cap.log)" -eq 6 || \
	  { echo "unitcap: the table of build/unit/unit_cap.log is not complete"; exit 1; }
	@sed -n '/^unit_cap:/,$$p' build/unit/unit_cap.log | grep -v '^Note\|^Doing\|^Using\|^No. of\|^$$'

build/layout/unit_cascode.gds: layout/unit_cascode.tcl layout/units.tcl | build
	@mkdir -p build/layout $(XSCHEM_HOME)
	rm -f $@
	HOME=$(XSCHEM_HOME) magic -dnull -noconsole -rcfile $(MAGICRC) layout/unit_cascode.tcl \
	  > build/layout/unit_cascode.log 2>&1 < /dev/null
	@test -s $@ || \
	  { grep -i -B2 -A2 error build/layout/unit_cascode.log; echo "unitcap: Magic wrote no GDS"; exit 1; }

# Output compression at 2 GHz, maximum gain, typical corner, outside CI
compression: all
	signoff sim crossings/vga.toml compress --corner tt --samples 0
	cat build/signoff/vga-crossings.sim.compress/spec/compress/tt/compress_table.txt

# Datasheet and its plots from a sign-off run, by default the last one in
# build/signoff; make datasheet RUN_DIR=... RUN_NAME="..." reads another
RUN_DIR ?= build/signoff
RUN_NAME ?= the sign-off run in $(RUN_DIR)
datasheet:
	PYTHON_EXE=$(PYTHON_EXE) tclsh tools/datasheet.tcl --run "$(RUN_NAME)" $(RUN_DIR)

test: all unit signoff

clean:
	rm -rf build
