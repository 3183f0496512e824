# daecol build, simulation and tests

SHELL := /bin/bash
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(LEAVES))

.PHONY: all netlists layout extracted rules plot plots estimate cputime sim test clean crossings recal replica-mismatch estimate64

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so an empty or subckt-less netlist is an error
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $(CURDIR)/$< > build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $*\b' $@ || { cat build/xschem/$*.log; echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the column slices, two slices abutted and the replica, drawn by the kit's generators in Magic
layout: build/layout/column.gds

build/layout/column.gds: layout/column.tcl spice/typeout.py
	@mkdir -p build/layout && rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl \
	  < /dev/null > build/layout/column.log 2>&1 || { cat build/layout/column.log; exit 1; }
	@for cell in column column_pair column64 replica; do \
	  test -s build/layout/$$cell.gds || { cat build/layout/column.log; echo "no build/layout/$$cell.gds"; exit 1; }; done

clean:
	rm -rf build spec

# the pattern at typical: checkerboard and inverse, 64 cycles at 200 MHz, trim code 15
# signoff prints only at the end, so the deck's cycle lines are followed in ngspice's log while it runs.
# The follower stops with this recipe's shell, and signoff stays in the foreground for Ctrl-C.
PATTERN_RUN := build/signoff/daecol.sim.pattern/spec/pattern/tt

sim: netlists layout
	@rm -f $(PATTERN_RUN)/run.log $(PATTERN_RUN)/pattern.txt
	@shell=$$$$; \
	{ until [ -e $(PATTERN_RUN)/run.log ] || ! kill -0 $$shell 2>/dev/null; do sleep 1; done; \
	  tail -F -n +1 --pid=$$shell $(PATTERN_RUN)/run.log 2>/dev/null | grep --line-buffered '^pattern: '; } & \
	signoff sim signoff/daecol.toml pattern --corner tt || exit; \
	grep -q '^pattern: cycle 64 of 64' $(PATTERN_RUN)/run.log || { echo "no last cycle in $(PATTERN_RUN)/run.log"; exit 1; }; \
	test -s $(PATTERN_RUN)/pattern.txt || { echo "no waveforms in $(PATTERN_RUN)"; exit 1; }; \
	echo "waveforms: $(CURDIR)/$(PATTERN_RUN)/pattern.txt"

# the slice as the macro's benches simulate it, for the decks' inner names and their tests
extracted: netlists layout
	signoff extract signoff/daecol.toml column
	signoff extract signoff/daecol64.toml column64

# build, every configuration through signoff, then the project's own tests
test: netlists layout extracted rules
	@echo "== signoff/pending"; cat signoff/pending
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done
	python3 -m pytest -q tests

# each block's shortest bench at the crossings of the ranges in both modes, and the drivers' decision instant at the five
# corners and in two mismatch samples at ss hot, outside CI; results in build/crossings.log and build/decision.log
CROSSINGS := ss_high_cold,ff_low_hot,ff_wcs,ss_bcs
crossings: netlists layout
	set -o pipefail; { signoff sim runs/crossings.toml write line late leakage offset --corner $(CROSSINGS) -j 3 --out build/crossings && \
	  signoff sim runs/crossings64.toml decoder64 fine_line write64 leakage64 --corner $(CROSSINGS) -j 3 --out build/crossings64; } \
	  2>&1 | tee build/crossings.log
	set -o pipefail; { signoff sim signoff/daecol.toml decision --corner tt,ss,ff,sf,fs -j 5 --out build/decision && \
	  signoff sim signoff/daecol.toml decision --corner ss --at temp=85 --out build/decision_hot && \
	  signoff sim signoff/daecol.toml decision --corner ss --at temp=85 --samples 2 -j 2 --out build/decision_samples; } \
	  2>&1 | tee build/decision.log

# daecol64's replica bench in 16 mismatch samples at ss, cold and hot, outside CI; results in build/replica_mismatch.log
replica-mismatch: netlists layout
	set -o pipefail; { signoff sim signoff/daecol64.toml replica --corner ss --at temp=-20 --samples 16 --out build/replica_mismatch && \
	  signoff sim signoff/daecol64.toml replica --corner ss --at temp=85 --samples 16 --out build/replica_mismatch_hot; } \
	  2>&1 | tee build/replica_mismatch.log

# calibrate at each end of supply and temperature, check at the opposite end; results in build/recal/results.csv
recal: netlists layout
	python3 runs/recal.py

# latch-up ties and wide-line spacing of the drawn slice, on top of the kit's DRC
rules: layout
	$${PYTHON_EXE:?PYTHON_EXE is not set} layout/rules.py build/layout/column.gds build/layout/column_pair.gds \
	  build/layout/column64.gds build/layout/replica.gds

# doc/column_slice.png, the picture of the drawn slice in the README
plot: layout
	$${PYTHON_EXE:?PYTHON_EXE is not set} layout/plot.py

# the block failure estimate and the datasheet's plots (doc/*.png), from the last signoff run of the macro
SPEC := build/signoff/daecol/spec

estimate:
	python3 runs/estimate.py $(SPEC)

# the same for daecol64: the replica bench's samples, the 16-row run's driver offsets
estimate64:
	python3 runs/estimate.py build/signoff/daecol64/spec $(SPEC)

# core-minutes of the last signoff run of each configuration, by bench and corner
cputime:
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== $$config"; python3 runs/cpu_time.py build/signoff/$$(basename $$config .toml) || exit 1; done

plots:
	python3 runs/plots.py $(SPEC) "signoff run of commit $$(git describe --always --dirty)"
