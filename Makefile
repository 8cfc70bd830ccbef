PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim check build test signoff pending clean

sim:
	signoff sim signoff/nempipe.toml stage_ramp --corner tt

check: build test signoff pending

build:
	$(PYTHON) benches/gen_stimulus.py --out build/stimulus
	diff -r build/stimulus benches/stimulus

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
