CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff stimulus layout layout-png plots crossings tian noise-budget settle-budget offset100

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

# Datasheet plots. A missed row makes signoff sim exit 1 (as settling does at ss_hot), so each
# run is judged instead by whether its spec/values.csv holds a value for every row it ran.
PLOT_CORNERS := tt ss_cold ff_hot
PLOT_RUNS := $(PLOT_CORNERS:%=model_%) settling_ss_hot

plots: layout-png
	mkdir -p build/plots
	for corner in $(PLOT_CORNERS); do \
		signoff sim signoff/vibkernelmac.toml model --corner $$corner -j 1 --out build/plots/model_$$corner \
			> build/plots/model_$$corner.log 2>&1 & \
	done; \
	signoff sim signoff/vibkernelmac.toml settling --corner ss_hot -j 1 --out build/plots/settling_ss_hot \
		> build/plots/settling_ss_hot.log 2>&1 & \
	wait
	@for run in $(PLOT_RUNS); do \
		tail -n 3 build/plots/$$run.log; \
		awk -F, 'NR > 1 { rows++; if ($$3 == "") empty++ } END { exit !(rows && !empty) }' \
			build/plots/$$run/spec/values.csv || { echo "plots: $$run left a row unmeasured, see build/plots/$$run.log"; exit 1; }; \
	done
	python3 tools/plots.py --model $(foreach corner,$(PLOT_CORNERS),$(corner)=build/plots/model_$(corner)/spec/model/$(corner)) \
		--settling ss_hot=build/plots/settling_ss_hot/spec/settling/ss_hot --out doc/plots

# Outside CI: block benches at the crossed corners, and Tian probes on the schematic.
crossings: layout
	python3 tools/crossings.py

tian:
	python3 tools/tian.py --corner tt

noise-budget:
	python3 tools/noise_budget.py --corner ss_hot

# Outside CI: when each stage of the element settles after the settling bench's full-scale steps.
# SETTLE_NETLIST=extracted takes the ladders and the summing stage from their layouts.
SETTLE_CORNER ?= ss_hot
SETTLE_NETLIST ?= schematic

settle-budget: layout
	python3 tools/settle_budget.py --corner $(SETTLE_CORNER) $(if $(filter extracted,$(SETTLE_NETLIST)),--extracted)

# Outside CI: the offset row with 100 mismatch samples at tt, against the 30 of sign-off, to
# establish its margin. A missed row makes signoff sim exit 1, so the figure's place is printed
# either way and the exit status kept.
OFFSET_SAMPLES := 100
OFFSET_JOBS ?= $(shell nproc)

offset100: layout
	@status=0; \
	signoff sim signoff/vibkernelmac.toml offset --corner tt --samples $(OFFSET_SAMPLES) -j $(OFFSET_JOBS) \
		--out build/offset100 || status=$$?; \
	echo "offset100: sigma over $(OFFSET_SAMPLES) samples in build/offset100/spec/table.md (values.csv beside it)"; \
	exit $$status
