# purepump
CONFIG := signoff/purepump.toml
CORNER ?= tt
ILOAD ?= 40u

.PHONY: all test signoff regulation startup stress pulse idle_power nov comparator divider tables savelist cases clean

all: test signoff

# measurement code against synthetic waveforms
test:
	python3 -m pytest -q tests

# every row, corner and fault
signoff:
	signoff run $(CONFIG)
	@echo "pending rows:" && cat signoff/pending

# whole pump in skip mode: mean, ripple and efficiency
regulation:
	signoff sim $(CONFIG) regulation --corner $(CORNER) --at iload=$(ILOAD) --samples 0

startup stress pulse idle_power nov comparator divider:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# gm/ID and driver delay tables
tables:
	python3 scripts/gmid.py
	python3 scripts/driver_delay.py

# generated inputs
savelist:
	python3 -m purepump.savelist bench/stress.sp > bench/stress_save.inc

cases:
	python3 tests/cases/make_cases.py

clean:
	rm -rf build .pytest_cache
