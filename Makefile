# wurx build. `make` builds everything from source into build/; `make sim` runs the whole
# receiver at typical; `make test` runs the sign-off on each configuration in signoff/.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := wurx_lna wurx_pair wurx_qdac wurx_pkdet wurx_comp wurx_bias
SCH        := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS   := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCH))

.PHONY: all netlist rtl sim check test clean
all: netlist rtl

netlist: $(NETLISTS)

rtl: build/rtl/wurx_ctrl.vvp

# The controller compiled for the wake bench's co-simulation (d_cosim, Icarus).
build/rtl/wurx_ctrl.vvp: rtl/wurx_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $@ $<

# The whole receiver at typical, on transistors, with the controller acting: prints the bits.
sim: all
	signoff sim signoff/wurx.toml wake --corner tt --out build/sim
	@grep -h -E '^(rx_bits|bit_errors|power_mw|park_code|rh_code|search_cycles|f0_ghz) =' build/sim/spec/wake/tt/command.log

# The project's own tests: the benches' measurement code, and the controller's bench in Icarus.
check: all
	tclsh tests/benches/test_benches.tcl
	bash tests/ctrl/run_ctrl_tb.sh

# The project's own tests, the sign-off of every configuration in signoff/, then the open items.
test: check
	@status=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || status=1; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$status

# xschem writes each leaf as a real .subckt with the device formats that carry junction areas.
# xschem may exit non-zero after writing a good netlist, so the check is the .subckt itself.
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	@rm -f $@
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/spice $< >build/spice/$*.xschem.log 2>&1 || true
	@grep -q '^\.subckt $*\b' $@ 2>/dev/null || { echo "xschem wrote no .subckt $* (see build/spice/$*.xschem.log)"; exit 1; }
	@echo "netlisted $*"

clean:
	rm -rf build
