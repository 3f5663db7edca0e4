# purepump
CONFIG := signoff/purepump.toml
CORNER ?= tt
ILOAD ?= 40u
# python with KLayout's module, for the kit's PCells
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all test layout logic layout-png signoff regulation startup stress pulse idle_power nov comparator divider core_iv isolbox tables savelist cases clean

all: test layout logic signoff

# measurement code against synthetic waveforms
test:
	python3 -m pytest -q tests

# drawn core, then its latch-up and wide-line figures
layout:
	$(LAYOUT_PYTHON) layout/pump_core.py build/gds/pump_core.gds
	$(LAYOUT_PYTHON) layout/rules.py build/gds/pump_core.gds

# skip-control logic as kit cells in SPICE, from the stock flow's netlist
# when it has been built, else from a Yosys run of the RTL
SKIP_CTRL_V := $(or $(wildcard build/flow/skip_ctrl.v),build/logic/skip_ctrl_yosys.v)
logic:
	mkdir -p build/logic
	@if [ "$(SKIP_CTRL_V)" = build/logic/skip_ctrl_yosys.v ]; then \
		echo "synthesising rtl/skip_ctrl.sv with Yosys"; \
		SKIP_CTRL_V=build/logic/skip_ctrl_yosys.v yosys -q -c scripts/synth_skip_ctrl.tcl; \
	fi
	python3 scripts/verilog_to_spice.py $(SKIP_CTRL_V) build/logic/skip_ctrl.sp \
		--ports "CLK EN PUMP GCLK ENQ READY VDD VSS" \
		--ic bench/skip_state.inc --ic-prefix xdut.xclock.xlogic

# picture of the drawn core
layout-png: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds/pump_core.gds doc/pump_core_layout.png

# every row, corner and fault
signoff: logic
	signoff run $(CONFIG)
	signoff run signoff/pump_core.toml
	@echo "pending rows:" && cat signoff/pending

# whole pump in skip mode: mean, ripple and efficiency
regulation: logic
	signoff sim $(CONFIG) regulation --corner $(CORNER) --at iload=$(ILOAD) --samples 0

startup stress pulse idle_power nov comparator divider core_iv: logic
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# deep n-well substrate junctions of the isolated p-wells, every corner
isolbox: logic
	mkdir -p build
	python3 scripts/isolbox_core.py netlist/pump_core.sp build/pump_core_isolbox.sp
	for corner in tt slow fast; do signoff sim $(CONFIG) isolbox --corner $$corner --out build/isolbox/$$corner || exit 1; done

# gm/ID and driver delay tables
tables:
	python3 scripts/gmid.py
	python3 scripts/driver_delay.py

# generated inputs
savelist: logic
	python3 -m purepump.savelist bench/stress.sp > bench/stress_save.inc

cases:
	python3 tests/cases/make_cases.py

clean:
	rm -rf build .pytest_cache
