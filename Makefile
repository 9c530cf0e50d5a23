# silrefdrive: SKY130 wide-load reference buffer
SHELL := /bin/bash
B ?= settle
C ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CELLS := bias stage1 trim stage2 stage3 stage4

.PHONY: all netlist sim test scripts-test model-test signoff blocks records datasheet drift clean
all: netlist

LEAVES := stage1 trim stage2 stage3 stage4

netlist: $(CELLS:%=build/netlist/%.spice) build/netlist/ota4_lvs.spice build/netlist/refbuf_sch.spice

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.sh
	bash scripts/netlist.sh $*

sim: netlist
	signoff sim signoff/refbuf.toml $(B) --corner $(C)

scripts-test:
	tclsh tests/run.tcl

signoff: netlist layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/tb_refbuf.vvp model/refbuf.sv model/tb_refbuf.sv
	vvp -n build/model/tb_refbuf.vvp

# Records too long for CI, committed in doc/
records: netlist layout
	tclsh scripts/settle_load.tcl

# Datasheet curves from fresh runs at tt (doc/*_tt.png), with Debian's gnuplot
datasheet: netlist layout
	command -v gnuplot >/dev/null || { apt-get update && apt-get install -y gnuplot-nox; }
	tclsh scripts/datasheet.tcl

# Offset after a 27 C trim at -40 and 85 C, outside CI (doc/offset_drift.md)
drift: netlist layout
	tclsh scripts/drift.tcl

test: netlist scripts-test model-test signoff
	$(MAKE) results
	@echo "== signoff/pending"; cat signoff/pending

# README's results table from the reports of the last signoff runs
.PHONY: results
results:
	echo 'exit [catch {package require json; package require csv}]' | tclsh || { apt-get update && apt-get install -y tcllib; }
	tclsh scripts/results.tcl README.md build/signoff/refbuf build/signoff/ota4

blocks: netlist
	@set -e; for b in bias stage1 chain floor; do for c in tt ss_cold; do signoff sim signoff/refbuf.toml $$b --corner $$c; done; done

clean:
	rm -rf build/netlist build/signoff build/blocks

# Core layout (Magic) and its picture; build/layout is never committed
.PHONY: layout
layout: build/netlist/ota4_lvs.spice
	rm -f build/layout/ota4.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota4.tcl </dev/null
	test -s build/layout/ota4.gds
	$${PYTHON_EXE:-python3} layout/png.py

# Extracted coupling into the trim's reference gates and the inputs, and Rz as drawn against
# the schematic's (capacitance-only extraction, as in sign-off)
.PHONY: coupling
coupling: layout
	set -o pipefail; magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/coupling.tcl </dev/null | grep '^coupling'
	{ head -1 layout/rz.sp; echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; tail -n +2 layout/rz.sp; } > build/layout/coupling/rz.sp
	set -o pipefail; ngspice -b build/layout/coupling/rz.sp 2>&1 | grep '^rz'

build/netlist/ota4_lvs.spice: spice/ota4.spice scripts/lvsnet.sh $(CELLS:%=build/netlist/%.spice)
	sh scripts/lvsnet.sh

# The block benches probe devices by name, which the extracted core renumbers: they run on
# this schematic copy of the core, with its own subcircuit names and the estimated wire loads.
build/netlist/refbuf_sch.spice: spice/ota4.spice spice/refbuf.spice $(LEAVES:%=build/netlist/%.spice)
	{ echo "* refbuf_sch, the schematic buffer for block benches, written by make from spice/ and build/netlist/"; \
	  sed -E 's/\<(ota4|refbuf)\>/\1_sch/g' spice/ota4.spice spice/refbuf.spice; \
	  cat $(LEAVES:%=build/netlist/%.spice); } > $@.tmp && mv $@.tmp $@

# Crossings outside CI: each block bench, loop, loopl and settle at the six crossing corners
XCORNERS := sf_cold_lo sf_cold_phigh fs_cold_lo ss_cold_plow ff_cold_phigh ss_hot_phigh
XBENCHES := bias stage1 chain floor loop loopl settle
.PHONY: crossings
crossings: netlist
	@mkdir -p build/crossings
	@set -e; for b in $(XBENCHES); do for c in $(XCORNERS); do \
	  signoff sim crossings/refbuf.toml $$b --corner $$c > build/crossings/$$b.$$c.txt 2>&1 || true; \
	  grep -E "^(row|$$b )" build/crossings/$$b.$$c.txt; done; done
