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

.PHONY: all netlists layout chain test signoff clean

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

build/layout/%.gds: layout/%.tcl layout/pcell.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	@test -s $@

# ---------------------------------------------------------------- runs
chain: netlists
	signoff sim signoff/tripler.toml chain --corner tt --samples 0 --at fin=9e9

startup: netlists
	signoff sim signoff/tripler.toml startup --corner tt --samples 0

test:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: netlists
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
