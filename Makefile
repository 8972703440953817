# =============================================================================
# Makefile  netlists, tests and sign-off runs of the column TDC
# =============================================================================

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := starved_cell bias_gen pfd charge_pump cp_buffer spad_frontend
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG   := signoff/tdc_column.toml
BLOCKS   := benches/blocks.toml
PYTHON   ?= python3

LOCKED   := typical slow slow_cold fast
CROSSED  := fast_hot_low slow_cold_high slow_rc_low fast_rc_high
SHORTEST := bias pump ctrl cp_buffer

.PHONY: all netlists packages test signoff typical block crossed segment clean

all: netlists

# -----------------------------------------------------------------------------
# Netlists and packages
# -----------------------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: packages
	$(PYTHON) -m pytest -q tests

signoff: netlists packages
	signoff run -j 4 $(CONFIG)

# The column bench at typical takes about 45 minutes on this machine and
# prints its figures when it ends; a missed row ends it with an error.
typical: netlists packages
	@echo "column bench at typical: characterisation, then the lock and event runs in parallel"
	signoff sim $(CONFIG) column --corner typical --out build/typical

# -----------------------------------------------------------------------------
# Block benches, outside CI
# -----------------------------------------------------------------------------
# make block BENCH=pump runs one block bench at the locked and crossed corners
block: netlists packages
	@test -n "$(BENCH)" || { echo "name a bench: make block BENCH=pump"; exit 1; }
	@status=0; for corner in $(LOCKED) $(CROSSED); do \
	    signoff sim $(BLOCKS) $(BENCH) --corner $$corner --samples 0 --out build/blocks/$(BENCH)/$$corner || status=1; \
	done; exit $$status

# each block's shortest bench at the crossed corners
crossed: netlists packages
	@status=0; for bench in $(SHORTEST); do for corner in $(CROSSED); do \
	    signoff sim $(BLOCKS) $$bench --corner $$corner --samples 0 --out build/crossed/$$bench/$$corner || status=1; \
	done; done; exit $$status

# stage delay spread of a four-cell segment, 30 samples at typical and slow.
# The rows set the corners and their control voltages, so no --corner is given.
segment: netlists
	signoff sim $(BLOCKS) segment -j 2 --out build/review/segment

clean:
	rm -rf build
