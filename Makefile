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

.PHONY: all netlists layout picture chain test signoff clean crossings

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
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "$$gds not written"; exit 1; }; done

# The committed picture of the drawn core, doc/core_layout.png.
picture: $(LAYOUTS)
	$(PYTHON_EXE) layout/picture.py doc/core_layout.png $(LAYOUTS)

# ---------------------------------------------------------------- runs
chain: netlists layout
	signoff sim signoff/tripler.toml chain --corner tt --samples 0 --at fin=9e9

startup: netlists layout
	signoff sim signoff/tripler.toml startup --corner tt --samples 0

test:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: netlists layout
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build

# ---------------------------------------------------------------- crossings
# Shortest bench of each block at the crossing corners, two runs at a time
# whatever -j make was given. build/crossings/figures.log keeps every
# command, signoff's output and the figures each deck and post printed, and
# the results part of doc/crossings.rst is written from it.
CROSSING_CORNERS := slow_cold fast_hot_low fast_cold_high slow_fast_passives fast_slow_passives
CROSSING_FINS    := 8.5e9 9.0e9 9.5e9


crossings: netlists layout
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	    for fin in $(CROSSING_FINS); do echo chain $$corner $$fin; done; \
	    echo bias_ramp $$corner -; \
	    echo quiet $$corner -; \
	done > build/crossings/runs
	{ echo "design: commit $$(git rev-parse --short HEAD)"; git status --short | sed "s/^/design: /"; } \
	    > build/crossings/design
	xargs -P 2 -L 1 sh -c ' \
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
	@sed -n '/^3.4 Misses/,$$p' build/crossings/results.rst
