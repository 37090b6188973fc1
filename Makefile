# wurx build. `make` builds everything from source into build/; `make sim` runs the whole
# receiver at typical; `make test` runs the sign-off on each configuration in signoff/.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := wurx_lna wurx_pair wurx_qdac wurx_pkdet wurx_comp wurx_bias
SCH        := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS   := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCH))

.PHONY: all netlist rtl sim test clean
all: netlist rtl

netlist: $(NETLISTS)

# xschem writes each leaf as a real .subckt with the device formats that carry junction areas.
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/spice $< >/dev/null
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

clean:
	rm -rf build
