# True-rms converter: netlists, tables, benches and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test signoff pytest netlists tables loop timing clean

# whole converter at tt, 100 mVrms 1 kHz sine
run: netlists
	signoff sim signoff/trms.toml converter --corner tt

# every configuration in signoff/, then the measurement tests
test: netlists signoff pytest

signoff:
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; status=$$?; \
		$(PYTHON) benches/walltime.py $$(basename $$config .toml); \
		[ $$status -eq 0 ] || exit $$status; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

# unit-capacitor networks of divider_sc and filter_sc
netlists:
	$(PYTHON) cells/netgen.py --out cells

# gm/ID and delay tables at the three corners
tables:
	$(PYTHON) tables/gmid.py --out tables/data
	$(PYTHON) tables/gmid.py --summary tables/data

# bit-true loop sweep behind doc/loop_choice.rst
loop:
	$(PYTHON) model/loop_choice.py

# cost of a 16-cycle converter run at tt
timing: netlists
	$(PYTHON) benches/timing.py

clean:
	rm -rf build
