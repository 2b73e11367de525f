CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff stimulus

sim:
	signoff sim signoff/vibkernelmac.toml kernels --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

stimulus:
	python3 -m measure.stimulus benches/parts/kernels_stimulus.spice
