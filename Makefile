# ----------------------------------------------------------------------------
# Makefile
# Netlists, typical chain run, tests and sign-off
# ----------------------------------------------------------------------------

CELLS    := bias inbuf doubler quad outbuf
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists chain test signoff clean

all: chain

# ---------------------------------------------------------------- netlists
# xschem exits with no netlist when HOME has no .xschem, and runs started
# together need the in-memory undo.
netlists: $(NETLISTS)

build/%.spice: cells/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build $<
	@test -s $@

build:
	mkdir -p build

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
