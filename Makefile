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
