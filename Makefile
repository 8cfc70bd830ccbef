PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup sim check build layout test signoff pending plots flow clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

sim: setup
	signoff sim signoff/nempipe.toml stage_ramp --corner tt

# .ci/run prints the pending list after the CPU time
check: setup build layout test signoff

build:
	$(PYTHON) benches/gen_stimulus.py --out build/stimulus
	diff -r build/stimulus benches/stimulus
	$(PYTHON) -m model.record --out build/cal/record.txt

# The layout needs KLayout's Python module, which $(PYTHON_EXE) has and $(PYTHON) may not.
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	@"$(PYTHON_EXE)" -c "import klayout.db" || { echo "$(PYTHON_EXE) has no klayout module"; exit 1; }
	"$(PYTHON_EXE)" layout/gmr_amp.py --out build/gds/gmr_amp.gds
	"$(PYTHON_EXE)" layout/comparator.py --out build/gds/comparator.gds
	"$(PYTHON_EXE)" layout/ladder.py --out build/gds/ladder.gds
	"$(PYTHON_EXE)" layout/cdac.py --out build/gds/cdac.gds
	"$(PYTHON_EXE)" layout/bias_mirror.py --out build/gds/bias_mirror.gds

test:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed when all have
# ended. A verdict other than PASS or OPEN, or no verdict at all, fails the target.
SIGNOFF_LOGS ?= build
signoff:
	@mkdir -p $(SIGNOFF_LOGS); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f $(SIGNOFF_LOGS)/signoff-$$name.log $(SIGNOFF_LOGS)/signoff-$$name.seconds; \
	  ( start=$$(date +%s); signoff run $$config > $(SIGNOFF_LOGS)/signoff-$$name.log 2>&1; \
	    echo $$(( $$(date +%s) - start )) > $(SIGNOFF_LOGS)/signoff-$$name.seconds ) & \
	done; wait; \
	for config in $(CONFIGS); do cat $(SIGNOFF_LOGS)/signoff-$$(basename $$config .toml).log; done; \
	echo "== signoff verdicts"; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); log=$(SIGNOFF_LOGS)/signoff-$$name.log; \
	  verdict=$$(tail -n 1 $$log); seconds=$$(cat $(SIGNOFF_LOGS)/signoff-$$name.seconds); \
	  echo "$$verdict" | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	  echo "$$name, $$((seconds / 60)) min $$((seconds % 60)) s: $${verdict:-no verdict}"; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# The calibration logic through the stock OpenROAD flow, results in build/flow
flow:
	$(PYTHON) flow/cal_flow.py

plots: layout
	"$(PYTHON_EXE)" layout/gmr_amp.py --out build/gds/gmr_amp.gds --png doc/gmr_amp_layout.png
	"$(PYTHON_EXE)" layout/comparator.py --out build/gds/comparator.gds --png doc/comparator_layout.png
	"$(PYTHON_EXE)" layout/ladder.py --out build/gds/ladder.gds --png doc/ladder_layout.png
	"$(PYTHON_EXE)" layout/cdac.py --out build/gds/cdac.gds --png doc/cdac_layout.png
	"$(PYTHON_EXE)" layout/bias_mirror.py --out build/gds/bias_mirror.gds --png doc/bias_mirror_layout.png
	$(PYTHON) doc/plots.py

# Outside CI: start-up after iref appears and after a clock pause, at tt and the two extremes
.PHONY: startup
startup: setup layout
	@mkdir -p build/startup
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/nempipe.toml startup --corner $$corner --out build/startup/$$corner \
	    > build/startup/$$corner.log 2>&1 & \
	done; wait; cat build/startup/*.log

# Outside CI: the 16 crossed corners, written into doc/design_notes.md
.PHONY: crossed
CROSSED_WORKERS ?= 2
crossed: setup layout
	$(PYTHON) benches/crossed.py --workers $(CROSSED_WORKERS)

clean:
	rm -rf build
