# True-rms converter: benches, tables and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test signoff pytest layout coefficients tables loop timing crossings clean

# whole converter at tt, 100 mVrms 1 kHz sine: figures and run folder (build/run) at the end
run: layout
	$(PYTHON) benches/main_job.py --out build/run

# every configuration in signoff/, then the measurement tests
test: signoff pytest

# each configuration's run and wall times, and the drawn core's balance at each corner
signoff: layout
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; status=$$?; \
		$(PYTHON) benches/walltime.py $$(basename $$config .toml); \
		[ $$status -eq 0 ] || exit $$status; \
		if [ $$config = signoff/divider_sc.toml ]; then \
			$(PYTHON) benches/spread.py divider_sc balance || exit 1; \
		fi; \
	done

# the drawn core, divider_sc, for DRC, LVS and extraction
layout:
	mkdir -p build/layout
	$(PYTHON) layout/divider_sc.py build/layout/divider_sc.gds

# loop coefficients of the drawn core from its extraction (signoff run signoff/divider_sc.toml first), checked
# against the range the bit-true loop was run over; writes model/core_coefficients.toml for make loop
coefficients:
	$(PYTHON) layout/coefficients.py

pytest:
	$(PYTHON) -m pytest -q tests

# gm/ID and delay tables at the three corners
tables:
	$(PYTHON) tables/gmid.py --out tables/data
	$(PYTHON) tables/gmid.py --summary tables/data

# crest grid, attempts and sensitivity of the bit-true loop behind doc/loop_choice.rst (about 9 minutes on 8 cores)
loop:
	$(PYTHON) model/loop_choice.py

# cost of a 16-cycle converter run at tt
timing:
	$(PYTHON) benches/timing.py

# block benches once at the crossings of the specification's ranges, outside CI
crossings:
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
