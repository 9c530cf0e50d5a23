# silrefdrive: SKY130 wide-load reference buffer
#   make netlist            leaf schematics (xschem) -> build/netlist/*.spice
#   make sim B=settle C=tt  one bench at one corner (signoff sim)
#   make test               script tests, then signoff run on each configuration
#   make signoff            signoff run on each configuration (needs make netlist)
#   make blocks             block benches (benches/blocks) at tt and ss_cold
SHELL := /bin/bash
B ?= settle
C ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CELLS := bias stage1 trim stage2 stage3 stage4

.PHONY: all netlist sim test scripts-test signoff blocks clean
all: netlist

netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.sh
	bash scripts/netlist.sh $*

sim: netlist
	signoff sim signoff/refbuf.toml $(B) --corner $(C)

scripts-test:
	tclsh tests/run.tcl

signoff: netlist
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: netlist scripts-test signoff
	@echo "== signoff/pending"; cat signoff/pending

blocks: netlist
	@set -e; for b in bias stage1; do for c in tt ss_cold; do signoff sim signoff/refbuf.toml $$b --corner $$c; done; done

clean:
	rm -rf build/netlist build/signoff build/blocks
