# Gielift: schematics to netlists, the typical bench, and the sign-off run

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := gielift_clkgen gielift_pump gielift_divider gielift_comp gielift_mux
NETLISTS := $(CELLS:%=build/schematic/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BLOCKS := clkgen_block pump_core divider_block comp_block mux_block

.PHONY: all sim test deps blocks clean

all: $(NETLISTS)

# xschem exits 0 on a missing symbol and only comments it, so that fails here
build/schematic/%.spice: xschem/%.sch
	@mkdir -p build/schematic "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/schematic --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { rm -f $@; exit 1; }

deps:
	@$(PYTHON) -c 'import numpy, matplotlib, pytest' 2>/dev/null || \
		$(PYTHON) -m pip install --quiet numpy matplotlib pytest

sim: all deps
	@mkdir -p build/sim
	signoff sim signoff/gielift.toml regulation --corner tt --samples 0 | tee build/sim/regulation_tt.log
	$(PYTHON) -m gielift.plot build/signoff/gielift.sim.regulation/spec/regulation/tt_iload_1e-06 doc/regulation_tt.png

test: all deps
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# block benches at tt, from benches/ so that their relative includes resolve; the kit's
# ngspice settings (ngbehavior=hsa) are needed for the pump's two-finger switches
blocks: all
	@mkdir -p build/blocks
	@printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > benches/.spiceinit
	@for bench in $(BLOCKS); do echo "$$bench"; \
		(cd benches && ngspice -b $$bench.sp) > build/blocks/$$bench.log 2>&1 || exit 1; \
		grep -E '^[a-z_0-9]+ += ' build/blocks/$$bench.log; done; rm -f benches/.spiceinit

clean:
	rm -rf build
