PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup sim check build test signoff pending plots clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

sim: setup
	signoff sim signoff/nempipe.toml stage_ramp --corner tt

check: setup build test signoff pending

build:
	$(PYTHON) benches/gen_stimulus.py --out build/stimulus
	diff -r build/stimulus benches/stimulus

test:
	$(PYTHON) -m pytest -q tests

# A verdict other than PASS or OPEN, or no verdict at all, fails the target.
signoff:
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config 2>&1 | tee $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

plots:
	$(PYTHON) doc/plots.py

# Outside CI: the 16 crossed corners, written into doc/design_notes.md
.PHONY: crossed
crossed: setup
	$(PYTHON) benches/crossed.py

clean:
	rm -rf build
