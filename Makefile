# ----------------------------------------------------------------------------
# Makefile
# Netlists, typical chain run, tests and sign-off
# ----------------------------------------------------------------------------

CELLS    := bias inbuf doubler quad outbuf
NETLISTS := $(CELLS:%=build/%.spice)
SUBCKTS  := $(CELLS:%=build/sub/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN    := doubler quad
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

# The kit's PCells run in a Python that has the klayout module. PYTHON_EXE
# from the environment wins; without it the first such Python on
# PYTHON_CANDIDATES is taken.
PYTHON_CANDIDATES ?= python3 /usr/bin/python3 /opt/eda/bin/python3
ifeq ($(strip $(PYTHON_EXE)),)
PYTHON_EXE := $(firstword $(foreach python,$(PYTHON_CANDIDATES),\
    $(shell command -v $(python) >/dev/null 2>&1 && $(python) -c 'import klayout.db' >/dev/null 2>&1 && command -v $(python))))
endif
export PYTHON_EXE
KLAYOUT_CHECK = @test -n "$(PYTHON_EXE)" && "$(PYTHON_EXE)" -c 'import klayout.db' >/dev/null 2>&1 || \
    { echo "make: no Python with the klayout module (tried $(or $(PYTHON_EXE),$(PYTHON_CANDIDATES))); set PYTHON_EXE"; exit 1; }

.PHONY: all netlists layout picture chain test signoff results clean crossings

all: chain

# ---------------------------------------------------------------- netlists
# xschem exits with no netlist when HOME has no .xschem, and runs started
# together need the in-memory undo.
netlists: $(NETLISTS) $(SUBCKTS)

build/%.spice: cells/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build $<
	@test -s $@

build:
	mkdir -p build

# Block benches include an undrawn neighbour from a copy whose .subckt line
# is whole, since xschem comments it out in the top cell.
build/sub/%.spice: build/%.spice
	@mkdir -p build/sub
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< > $@

# ---------------------------------------------------------------- layout
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.tcl layout/pcell.py
	$(KLAYOUT_CHECK)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "$$gds not written"; exit 1; }; done

# The committed picture of the drawn core, doc/core_layout.png.
picture: $(LAYOUTS)
	$(KLAYOUT_CHECK)
	$(PYTHON_EXE) layout/picture.py doc/core_layout.png $(LAYOUTS)

# ---------------------------------------------------------------- runs
# The chain at tt and 9 GHz. A missed row that signoff/pending lists is
# named with its reason; only a failed run or an unlisted miss stops make.
chain: netlists layout
	python3 -m tripler.typical

startup: netlists layout
	signoff sim signoff/tripler.toml startup --corner tt --samples 0

test:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: netlists layout
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

# The README's result tables, from the last signoff run of every
# configuration (make signoff, or CI's own build/signoff).
SIGNOFF_OUT ?= build/signoff
results:
	python3 -m tripler.results --signoff $(SIGNOFF_OUT) $(CONFIGS)

clean:
	rm -rf build

# ---------------------------------------------------------------- crossings
# Shortest bench of each block, with start-up and wake, at the crossing
# corners, CROSSING_JOBS runs at a time whatever -j make was given. build/crossings/figures.log keeps every
# command, signoff's output and the figures each deck and post printed, and
# the results part of doc/crossings.rst is written from it.
CROSSING_CORNERS := slow_cold fast_hot_low slow_hot_low fast_cold_high slow_fast_passives fast_slow_passives \
                    slow_cold_high sf_cold_low
CROSSING_FINS    := 8.5e9 9.0e9 9.5e9
CROSSING_JOBS    := 4


crossings: netlists layout
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	    for fin in $(CROSSING_FINS); do echo chain $$corner $$fin; done; \
	    echo bias_ramp $$corner -; \
	    echo quiet $$corner -; \
	    echo startup $$corner -; \
	    echo wake $$corner -; \
	done > build/crossings/runs
	{ echo "design: commit $$(git rev-parse --short HEAD)"; git status --short | sed "s/^/design: /"; } \
	    > build/crossings/design
	xargs -P $(CROSSING_JOBS) -L 1 sh -c ' \
	    run=$$0-$$1; at=; \
	    if [ $$2 != - ]; then run=$$run-$$2; at="--at fin=$$2"; fi; \
	    command="signoff sim signoff/crossings.toml $$0 --corner $$1 --samples 0 $${at:+$$at }-j 1 --out build/crossings/$$run"; \
	    echo "$$ $$command" > build/crossings/$$run.out; \
	    $$command >> build/crossings/$$run.out 2>&1; \
	    echo "exit $$?" >> build/crossings/$$run.out; \
	    cat build/crossings/$$run/spec/*/*/run.log build/crossings/$$run/spec/*/*/post.log 2>/dev/null \
	        | grep -E "^[A-Za-z_][A-Za-z0-9_]* = " | sed "s/^/    /" >> build/crossings/$$run.out; \
	    echo "$$run done"' < build/crossings/runs
	cp build/crossings/design build/crossings/figures.log
	while read bench corner fin; do \
	    run=$$bench-$$corner; [ $$fin = - ] || run=$$run-$$fin; \
	    cat build/crossings/$$run.out; \
	done < build/crossings/runs >> build/crossings/figures.log
	awk -v record=build/crossings/record.rst -f doc/crossings.awk \
	    build/crossings/figures.log > build/crossings/results.rst
	awk ' \
	    /^\.\. (results|record) end$$/ { skip = 0 } \
	    !skip { print } \
	    /^\.\. (results|record) start$$/ { \
	        part = "build/crossings/" $$2 ".rst"; \
	        while ((getline line < part) > 0) print line; \
	        skip = 1 }' \
	    doc/crossings.rst > build/crossings/crossings.rst
	cp build/crossings/crossings.rst doc/crossings.rst
	@sed -n '/^3.6 Misses/,$$p' build/crossings/results.rst

# ---------------------------------------------------------------- records
# Model runs too long for CI. Each target keeps signoff's output of every
# run in build/records/NAME/, and python3 -m tripler.records writes
# doc/records/NAME.csv and doc/records/NAME.log from it, failed runs
# included. signoff sim exits 1 on a missed row as well as on a failed run,
# so its status is only logged and the collector decides what failed.
RECORD_JOBS    := 3
RECORD_CORNERS := tt slow_cold fast_hot
RECORD_DRIVES  := -6,-3,0,3,6
AT_9GHZ        := --at fmin=9e9 --at fmax=9e9 --at points=1
IMBALANCE_AXES := sec_l_pct=-5,-2,2,5 sec_k_pct=-5,-2,2,5 in_db=-1,-0.5,0.5,1 in_deg=-10,-5,5,10
IMBALANCE_RUNS := balanced $(foreach axis,$(IMBALANCE_AXES),$(firstword $(subst =, ,$(axis))))
MATPLOTLIB     := matplotlib==3.10.8

# Shell helpers: record FOLDER COMMAND... runs the command with its output
# into FOLDER.out, and design FOLDER notes the commit that the runs use.
RECORD_SHELL = \
    record() { out=$$1.out; shift; echo "$$ $$*" > $$out; \
        { "$$@" 2>&1; echo "exit $$?"; } | tee -a $$out; }; \
    design() { { echo "commit $$(git rev-parse --short HEAD)"; git status --short; } > $$1/design; }

.PHONY: sweep imbalance datasheet

sweep: netlists layout
	rm -rf build/records/sweep
	mkdir -p build/records/sweep doc/records
	$(RECORD_SHELL); design build/records/sweep; \
	for corner in $(RECORD_CORNERS); do \
	    record build/records/sweep/$$corner signoff sim signoff/tripler.toml model \
	        --corner $$corner --samples 0 --at drive_dbm=$(RECORD_DRIVES) \
	        --at fmin=8e9 --at fmax=10e9 --at points=9 -j $(RECORD_JOBS) \
	        --out build/records/sweep/$$corner; \
	done
	python3 -m tripler.records --target sweep --record doc/records/sweep.csv \
	    build/records/sweep $(RECORD_CORNERS)

imbalance: netlists layout
	rm -rf build/records/imbalance
	mkdir -p build/records/imbalance doc/records
	$(RECORD_SHELL); design build/records/imbalance; \
	record build/records/imbalance/balanced signoff sim signoff/tripler.toml model \
	    --corner tt --samples 0 $(AT_9GHZ) -j $(RECORD_JOBS) \
	    --out build/records/imbalance/balanced; \
	for axis in $(IMBALANCE_AXES); do \
	    record build/records/imbalance/$${axis%%=*} signoff sim signoff/tripler.toml model \
	        --corner tt --samples 0 $(AT_9GHZ) --at $$axis -j $(RECORD_JOBS) \
	        --out build/records/imbalance/$${axis%%=*}; \
	done
	python3 -m tripler.records --target imbalance --record doc/records/imbalance.csv \
	    build/records/imbalance $(IMBALANCE_RUNS)

# ---------------------------------------------------------------- datasheet
# The curves of doc/plots/ from the sweep record and three runs of their
# own at tt. matplotlib is pinned here, since CI never draws them.
datasheet: netlists layout
	@test -s doc/records/sweep.csv || { echo "doc/records/sweep.csv is missing (make sweep)"; exit 1; }
	python3 -m pip install -q --disable-pip-version-check '$(MATPLOTLIB)'
	rm -rf build/datasheet
	mkdir -p build/datasheet doc/plots
	$(RECORD_SHELL); design build/datasheet; \
	record build/datasheet/chain signoff sim signoff/tripler.toml chain \
	    --corner tt --samples 0 --at fin=9e9 -j $(RECORD_JOBS) --out build/datasheet/chain; \
	record build/datasheet/startup signoff sim signoff/tripler.toml startup \
	    --corner tt --samples 0 -j $(RECORD_JOBS) --out build/datasheet/startup; \
	record build/datasheet/mismatch signoff sim signoff/tripler.toml chain \
	    --corner tt --samples 20 --at fin=9e9 -j $(RECORD_JOBS) --out build/datasheet/mismatch
	python3 doc/plots.py --sweep doc/records/sweep.csv --runs build/datasheet --out doc/plots
