# =============================================================================
# Makefile  netlists, tests and sign-off runs of the column TDC
# =============================================================================

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := starved_cell bias_gen pfd charge_pump cp_buffer spad_frontend
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG   := signoff/tdc_column.toml
PYTHON   ?= python3

.PHONY: all netlists test signoff typical clean

all: netlists

# xschem leaves to SPICE subcircuits
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

# measurement code
test:
	$(PYTHON) -m pytest -q tests

# whole sign-off run
signoff: netlists
	signoff run $(CONFIG)

# whole column at the typical corner
typical: netlists
	signoff sim $(CONFIG) column --corner typical

clean:
	rm -rf build
