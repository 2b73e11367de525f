CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff stimulus layout layout-png crossings tian noise-budget

sim: layout
	signoff sim signoff/vibkernelmac.toml kernels --corner tt

test: pytest layout signoff

pytest:
	python3 -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

stimulus:
	python3 -m measure.stimulus benches/parts/kernels_stimulus.spice

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	$(MAGIC) layout/tap_ladder.tcl > build/layout/tap_ladder.log 2>&1
	grep -q "^drc errors: 0$$" build/layout/tap_ladder.log
	$(MAGIC) layout/sum_stage.tcl > build/layout/sum_stage.log 2>&1
	grep -q "^drc errors: 0$$" build/layout/sum_stage.log

layout-png: layout
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot.py build/layout/tap_ladder.gds doc/plots/tap_ladder.png
	$(PYTHON_EXE) layout/plot.py build/layout/sum_stage.gds doc/plots/sum_stage.png

# Outside CI: block benches at the crossed corners, and Tian probes on the schematic.
crossings: layout
	python3 tools/crossings.py

tian:
	python3 tools/tian.py --corner tt

noise-budget:
	python3 tools/noise_budget.py --corner ss_hot
