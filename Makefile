# Gielift: the pump core's layout, the typical bench, and the sign-off run

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BLOCKS := clkgen_block divider_block comp_block comp_enable mux_block

.PHONY: all sim test deps blocks crossings noise model-sweeps clkgen-sweep mismatch-steps clean

# pump core layout; Magic exits 0 on a script error, so a missing GDS is the failure
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

all: build/layout/gielift_pump.gds

build/layout/gielift_pump.gds: layout/gielift_pump.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/gielift_pump.log 2>&1
	@test -s $@ || { tail -5 build/layout/gielift_pump.log; exit 1; }

.PHONY: layout-png
layout-png: build/layout/gielift_pump.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< doc/layout_pump.png 2400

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

# Corner crossings outside CI, each with the comparator's and clock driver's res_xhigh_po
# scaled as the silicon's temperature coefficient would move it (corner:scale)
CROSSINGS := ff_cold_low:1.00 ss_cold_high:1.36 ff_hot_1v62:1.00 ff_hot_low:0.74 ss_cold_1v98:1.00 \
	sf_hot_1v62:1.00 fs_cold_1v98:1.00

crossings: all deps
	@for entry in $(CROSSINGS); do corner=$${entry%%:*}; scale=$${entry##*:}; \
		mkdir -p build/crossings/scale_$$scale; \
		for cell in gielift_comp gielift_clkgen; do \
			awk -v s=$$scale '/res_xhigh_po/ { for (i = 1; i <= NF; i++) if ($$i ~ /^L=/) $$i = sprintf("L=%g", substr($$i, 3) * s) } { print }' \
				spice/$$cell.spice > build/crossings/scale_$$scale/$$cell.spice; done; \
		echo "crossing $$corner, resistors x$$scale"; \
		signoff sim crossings/gielift.toml regulation startup reenable --corner $$corner -D scale=$$scale \
			--samples 0 -j 4 --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
		grep -E '^(row|regulation|startup|reenable)' build/crossings/$$corner.log; done

# The clock driver alone with RUN and EN edges swept across the CLK fall, at the four corners,
# outside CI (doc/runs.rst)
clkgen-sweep: deps
	$(PYTHON) -m gielift.sweep --step 0.5n --out build/clkgen_sweep

# The regulation bench's mismatch set at 1 uA at three corners, at its own 20 ns step limit and
# at 1 ns, outside CI (doc/runs.rst). --at step_limit also sets the slow-clock row's limit, and
# that row misses at 20 ns, so a missed row is printed and the runs go on.
MISMATCH_CORNERS := tt ss_cold ff_hot
MISMATCH_STEPS := 2e-08 1e-09

mismatch-steps: all deps
	@mkdir -p build/mismatch
	@for corner in $(MISMATCH_CORNERS); do for step in $(MISMATCH_STEPS); do \
		echo "mismatch $$corner, step limit $$step"; \
		signoff sim signoff/gielift.toml regulation --corner $$corner --samples 16 --at iload=1e-6 \
			--at step_limit=$$step -j 3 --out build/mismatch/$${corner}_$$step \
			> build/mismatch/$${corner}_$$step.log 2>&1 || echo "signoff sim exited with $$?"; \
		grep -E '^(regulation|row .*(missed|not measured))' build/mismatch/$${corner}_$$step.log; \
		done; done

# Model sweeps outside CI: the model bench at tt fits the model, then the fit runs VHV and
# efficiency against load (0 to 10 uA) and start-up against supply; plots into doc/
model-sweeps: all deps
	signoff sim signoff/gielift.toml model --corner tt --samples 0 --out build/model_sweeps/run \
		| tee build/model_sweeps.log
	$(PYTHON) -m gielift.fit --sweep build/model_sweeps/tt --params build/model_sweeps/run/spec/model/tt/fit.svh
	cp build/model_sweeps/tt/vhv_load.png build/model_sweeps/tt/efficiency_load.png \
		build/model_sweeps/tt/startup_supply.png doc/
	cat build/model_sweeps/tt/load_sweep.csv build/model_sweeps/tt/supply_sweep.csv

# output noise estimate from .noise at operating points, outside CI (doc/datasheet.rst)
noise: all
	$(PYTHON) -m gielift.noise --corners tt ss_cold ss_hot ff_hot | tee build/noise/noise.log

clean:
	rm -rf build
