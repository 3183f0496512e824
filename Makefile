# daecol build, simulation and tests

SHELL := /bin/bash
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(LEAVES))

.PHONY: all netlists sim test clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so an empty or subckt-less netlist is an error
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $(CURDIR)/$< > build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $*\b' $@ || { cat build/xschem/$*.log; echo "no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build spec

# the pattern at typical: checkerboard and inverse, 64 cycles at 200 MHz, trim code 15
sim: netlists
	signoff sim signoff/daecol.toml pattern --corner tt

# build, every configuration through signoff, then the project's own tests
test: netlists
	@echo "== signoff/pending"; cat signoff/pending
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done
	python3 -m pytest -q tests
