# =============================================================================
# Makefile  netlists, tests and sign-off runs of the column TDC
# =============================================================================

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := starved_cell bias_gen pfd charge_pump cp_buffer spad_frontend
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
LAYOUT   := build/layout/tdc_line.gds
CONFIG   := signoff/tdc_column.toml
BLOCKS   := benches/blocks.toml
PYTHON   ?= python3

LOCKED   := typical slow slow_cold fast
CROSSED  := fast_hot_low slow_cold_high slow_rc_low fast_rc_high
SHORTEST := bias pump cp_buffer frontend reset ctrl clear line

.PHONY: all netlists layout packages test signoff typical clear block crossed crossed-column segment clean \
        review-release review-step review-events step-error reset-lock-events

all: netlists

# -----------------------------------------------------------------------------
# Netlists, layout and packages
# -----------------------------------------------------------------------------
# The drawn line comes with the netlists, because CI builds only these before
# it signs off signoff/tdc_line.toml, which reads the GDS.
netlists: $(NETLISTS) $(LAYOUT)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

layout: $(LAYOUT)

$(LAYOUT): layout/tdc_line.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it names the Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/tdc_line.py --out $@

packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: packages
	$(PYTHON) -m pytest -q tests

signoff: netlists packages
	signoff run -j 4 $(CONFIG)

# The column bench at typical takes about 50 minutes on this machine and
# prints its figures when it ends; a missed row ends it with an error.
typical: netlists packages
	@echo "column bench at typical: characterisation, then the lock and event runs in parallel"
	signoff sim $(CONFIG) column --corner typical --out build/typical

# STOPs on consecutive edges after a capture with the whole line high, on the
# drawn line at the four locked corners; CI runs the same bench
clear: netlists packages
	@status=0; for corner in $(LOCKED); do \
	    signoff sim $(CONFIG) clear --corner $$corner --out build/clear/$$corner || status=1; \
	done; exit $$status

# -----------------------------------------------------------------------------
# Block benches, outside CI
# -----------------------------------------------------------------------------
# make block BENCH=pump runs one block bench at the locked and crossed corners
block: netlists packages
	@test -n "$(BENCH)" || { echo "name a bench: make block BENCH=pump"; exit 1; }
	@status=0; for corner in $(LOCKED) $(CROSSED); do \
	    signoff sim $(BLOCKS) $(BENCH) --corner $$corner --samples 0 --out build/blocks/$(BENCH)/$$corner || status=1; \
	done; exit $$status

# each block's shortest bench at the crossed corners, one run at a time; each
# run's print and exit status stay in build/crossed/BENCH/CORNER.log
crossed: netlists packages
	@status=0; for bench in $(SHORTEST); do for corner in $(CROSSED); do \
	    $(call crossed_run,$$bench,$$corner); \
	done; done; exit $$status

# the whole column (characterisation, lock run from reset, events) at the
# crossed corners: four benches at once, two ngspice each, about 50 minutes
crossed-column: netlists packages
	@status=0; pids=; for corner in $(CROSSED); do \
	    ( status=0; $(call crossed_run,column,$$corner); exit $$status ) & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

crossed_run = mkdir -p build/crossed/$(1); \
    signoff sim $(BLOCKS) $(1) --corner $(2) --samples 0 --out build/crossed/$(1)/$(2) \
        >build/crossed/$(1)/$(2).log 2>&1; \
    code=$$?; echo "exit status $$code" >>build/crossed/$(1)/$(2).log; \
    cat build/crossed/$(1)/$(2).log; test $$code -eq 0 || status=1

# stage delay spread of a four-cell segment, 30 samples at typical and slow.
# The rows set the corners and their control voltages, so no --corner is given.
segment: netlists
	signoff sim $(BLOCKS) segment -j 2 --out build/review/segment

# -----------------------------------------------------------------------------
# Review runs, outside CI
# -----------------------------------------------------------------------------
# $(call review,BENCH,NAME,CORNER) runs one bench of benches/review.py into
# build/review/NAME/CORNER and keeps what it printed, with its exit status, in
# build/review/NAME/CORNER.log, so a failed run stays on record.
# The recorded review runs used the schematic line and bias generator, which
# reach one period at every corner; REVIEW_NETLIST= takes the extracted ones.
REVIEW_NETLIST ?= --schematic
review = mkdir -p build/review/$(2); \
    signoff sim $(BLOCKS) $(1) --corner $(3) --samples 0 $(REVIEW_NETLIST) --out build/review/$(2)/$(3) \
        >build/review/$(2)/$(3).log 2>&1; \
    code=$$?; echo "exit status $$code" >>build/review/$(2)/$(3).log; \
    cat build/review/$(2)/$(3).log; test $$code -eq 0 || status=1

# loop alone from reset: four release phases and the wrong pairing at typical,
# the wrong pairing again at slow_cold; REVIEW_CASES=phase_0,wrong picks a few
review-release: netlists
	@status=0; $(call review,review_release,release,typical); \
	    $(call review,review_release_wrong,release_wrong,slow_cold); exit $$status

# loop alone near lock, a 60 fC kick into VCTRL and its recovery
review-step: netlists
	@status=0; $(call review,review_step,step,fast); \
	    $(call review,review_step,step,slow_cold); exit $$status

# whole IP near lock: STOPs in the clock gate's window, a column reset after an
# odd launch count, STOPs as ready returns
review-events: netlists
	@status=0; $(call review,review_events,events,typical); exit $$status

# the near-lock event window at a 5 ps and a 20 ps step
step-error: netlists
	@status=0; $(call review,step_error,step_error,typical); exit $$status

# whole IP from both resets: lock, then twelve events, in one transient
reset-lock-events: netlists
	@status=0; $(call review,reset_lock_events,reset_lock_events,typical); exit $$status

clean:
	rm -rf build
