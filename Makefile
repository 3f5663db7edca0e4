# purepump
CONFIG := signoff/purepump.toml
CORNER ?= tt
ILOAD ?= 40u
# output level of the whole-circuit targets: 0 for 3.0 V, 1 for 3.3 V
SEL ?= 0
# python with KLayout's module, for the kit's PCells
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all test layout logic layout-png signoff regulation startup stress level_change pulse idle_power nov comparator divider core_iv noise isolbox tables savelist skip-state mismatch-sel1 cases logic_bench logic_gates model model-start model-params model-sweeps datasheet-plots model-plots clean

all: test layout logic signoff

# measurement code against synthetic waveforms
test:
	python3 -m pytest -q tests

# drawn core, then its latch-up and wide-line figures
layout:
	$(LAYOUT_PYTHON) layout/pump_core.py build/gds/pump_core.gds
	$(LAYOUT_PYTHON) layout/rules.py build/gds/pump_core.gds

# skip-control logic through the stock OpenROAD flow, then its netlist as
# kit cells in SPICE and as an Icarus image for d_cosim, for the
# whole-circuit decks
FLOW_INPUTS := rtl/skip_ctrl.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl) flow/run.sh
KIT_VERILOG := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
logic: build/logic/skip_ctrl.sp build/logic/skip_ctrl_cosim

build/flow/skip_ctrl.v: $(FLOW_INPUTS)
	flow/run.sh

build/logic/skip_ctrl.sp: build/flow/skip_ctrl.v bench/skip_registers.inc scripts/verilog_to_spice.py
	mkdir -p build/logic
	python3 scripts/verilog_to_spice.py build/flow/skip_ctrl.v $@ \
		--ports "CLK EN PUMP GCLK ENQ READY VDD VSS" \
		--ic bench/skip_registers.inc --ic-prefix xdut.xclock.xlogic

# the routed netlist in a top that sets the registers' state of skip_registers.inc
build/logic/skip_ctrl_cosim.v: build/flow/skip_ctrl.v bench/skip_registers.inc scripts/cosim_top.py scripts/verilog_to_spice.py
	python3 scripts/cosim_top.py build/flow/skip_ctrl.v bench/skip_registers.inc $@

# ivlng takes the image's name with no extension, and the ports of the first
# root module, so the top is the only root (-s)
build/logic/skip_ctrl_cosim: build/logic/skip_ctrl_cosim.v build/flow/skip_ctrl.v
	iverilog -g2012 -s skip_ctrl_cosim -o $@ build/logic/skip_ctrl_cosim.v build/flow/skip_ctrl.v \
		$(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v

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
	signoff sim $(CONFIG) regulation --corner $(CORNER) --at iload=$(ILOAD) --at sel=$(SEL) --samples 0

# whole circuit from a cold start at the level SEL picks
startup: logic
	signoff sim $(CONFIG) startup --corner $(CORNER) --at sel=$(SEL) --samples 0

# the stress bench runs at 1.32 V, as its rows do
stress: logic
	signoff sim $(CONFIG) stress --corner $(CORNER) --at vdd=1.32 --samples 0

pulse idle_power nov comparator divider core_iv noise level_change: logic
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# deep n-well substrate junctions of the isolated p-wells, every corner
isolbox: logic
	mkdir -p build
	python3 scripts/isolbox_core.py netlist/pump_core.sp build/pump_core_isolbox.sp
	for corner in tt slow fast; do signoff sim $(CONFIG) isolbox --corner $$corner --out build/isolbox/$$corner || exit 1; done

# self-checking testbench of the skip-control logic around the model
logic_bench:
	python3 tb/logic_bench.py

# the same testbench on the flow's routed netlist, cells without delay
logic_gates: build/flow/skip_ctrl.v
	python3 tb/logic_bench.py build/flow/skip_ctrl.v

# model against the transistors at 40 uA, one corner
model: logic
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)

# the core's continuous-pumping table for the model, one corner
model-start: logic
	signoff sim $(CONFIG) model_start --corner $(CORNER) --samples 0 --out build/model_start/$(CORNER)

# model parameters at every corner, from the model bench, and the core's
# continuous-pumping table from a cold start (model_start)
model-params: logic
	for corner in tt slow fast; do signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner || exit 1; done
	for corner in tt slow fast; do signoff sim $(CONFIG) model_start --corner $$corner --samples 0 --out build/model_start/$$corner || exit 1; done

# load sweeps at both levels, load steps, cold start, EN toggles and the
# level change both ways at no load and 40 uA on the model at every corner,
# with the parameters of model-params (make model-params model-sweeps does
# both): the traces into build/model_sweeps/, where datasheet-plots and
# model-plots read them; the load sweeps and the traces' figures, a row a
# corner with their command and commit, into doc/model/; and their tables
# into doc/model.md and doc/datasheet.md
TRACES := build/model_sweeps
model-sweeps:
	python3 -m purepump.model_sweeps build/model/tt/spec/model/tt/model_params.svh build/model_start/tt/spec/model_start/tt/model_start.svh tt 1.2 doc/model $(TRACES)
	python3 -m purepump.model_sweeps build/model/slow/spec/model/slow/model_params.svh build/model_start/slow/spec/model_start/slow/model_start.svh slow 1.08 doc/model $(TRACES)
	python3 -m purepump.model_sweeps build/model/fast/spec/model/fast/model_params.svh build/model_start/fast/spec/model_start/fast/model_start.svh fast 1.32 doc/model $(TRACES)
	python3 -m purepump.model_tables doc/model doc/model.md doc/datasheet.md

# the datasheet's curves from a sign-off run's folder (RUN), the model's
# load tables in doc/model/ and its traces in build/model_sweeps/ (make
# model-sweeps first)
RUN ?= build/signoff/purepump
datasheet-plots:
	python3 scripts/datasheet_plots.py $(RUN) --model doc/model --traces $(TRACES) --out doc/datasheet

# the model's own curves (both levels' load sweeps, the level change) from
# doc/model/ and build/model_sweeps/, no sign-off run needed (make
# model-sweeps first)
model-plots:
	python3 scripts/datasheet_plots.py --model doc/model --traces $(TRACES) --out doc/datasheet

# gm/ID and driver delay tables
tables:
	python3 scripts/gmid.py
	python3 scripts/driver_delay.py

# generated inputs
savelist: logic
	python3 -m purepump.savelist bench/stress.sp > bench/stress_save.inc

# skip-state snapshot: a 40 us no-load run at each corner and level from
# the current state, three at once, then the analog .ic lines of
# bench/skip_state.inc from the last whole skip period of each, 20 mV above
# the burst level
ORBIT_RUNS := $(foreach sel,0 1,$(foreach corner,slow tt fast,build/skip_orbit/sel$(sel)/$(corner)/skip_orbit.raw))
ORBIT = build/skip_orbit/sel$(2)/$(1)/skip_orbit.raw
skip-state: logic
	rm -f $(ORBIT_RUNS)
	$(MAKE) -j 3 $(ORBIT_RUNS)
	python3 -m purepump.snapshot bench/skip_state.inc \
		$(foreach sel,0 1,$(foreach corner,slow tt fast,$(corner).sel$(sel)=$(call ORBIT,$(corner),$(sel)):0.02))

# one orbit run: build/skip_orbit/selN/CORNER/skip_orbit.raw
build/skip_orbit/sel%/skip_orbit.raw:
	signoff sim $(CONFIG) skip_orbit --corner $(notdir $*) --at sel=$(patsubst %/,%,$(dir $*)) --samples 0 -j 1 \
		--out build/skip_orbit/sel$*/run
	mv build/skip_orbit/sel$*/run/spec/skip_orbit/*/skip_orbit.raw $@

# regulation at SEL high and 40 uA, 16 mismatch seeds at tt: about 3450 s of
# CPU, too long for CI (doc/design_review.rst, CPU plan of the second
# level), so a recorded target whose table is committed in
# doc/mismatch_sel1.csv. It holds the specification's mean window moved to
# 3.3 V at each seed, as this row would:
#   [[spec]] name = "vout_mean_mismatch_sel1" figure = "regulation.vout_mean_v"
#   min = 3.15 max = 3.45 unit = "V" at = {iload = "40u", sel = 1} samples = 16
# signoff sim ends non-zero here, since it judges the 3.0 V rows of the
# bench at this point too; the table's script writes a seed that did not
# run to its stop time as an empty row and a listed miss, and fails. The
# commit is read before the runs.
MISMATCH_SEL1 = signoff sim $(CONFIG) regulation --corner tt --at sel=1 --at iload=40u --samples 16 -j 3 --out build/mismatch_sel1
mismatch-sel1: logic
	commit="$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes')"; \
	$(MISMATCH_SEL1); \
	python3 -m purepump.mismatch_table build/mismatch_sel1 doc/mismatch_sel1.csv --samples 16 --stop 4e-6 --commit "$$commit" \
		--title "regulation at SEL high (3.3 V) and 40 uA, tt, kit-cell logic, one row a mismatch seed; limit 3.15 to 3.45 V on vout_mean_v at each seed" \
		--command "make mismatch-sel1 ($(MISMATCH_SEL1))"

cases:
	python3 tests/cases/make_cases.py

clean:
	rm -rf build .pytest_cache
