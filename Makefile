BUILD ?= build
CONFIG := signoff/lna60.toml
CORNER ?= tt
VENV := $(BUILD)/venv

# benches call python3 for their post scripts, so the venv goes first on PATH
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: main setup rtl schematic logic flow model sparams noise function testmode pytest signoff test layout layout-plot lvs pex ci-cost

main: sparams noise

# python venv with the measurement package
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml $(wildcard rfmeasure/*.py)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# sequencer for ngspice's d_cosim
rtl: $(BUILD)/sim/lna60_seq.vvp

$(BUILD)/sim/lna60_seq.vvp: rtl/lna60_seq.sv
	mkdir -p $(BUILD)/sim
	iverilog -g2012 -o $@ $<

# core schematic with estimated wire loads, for the schematic benches
schematic: $(BUILD)/schematic/lna60_core.spice

$(BUILD)/schematic/lna60_core.spice: benches/wired_schematic.py ip/wire_loads.spice $(wildcard ip/*.spice)
	python3 benches/wired_schematic.py $@

# drawn core, from the kit's PCells, and its LEF abstract beside it
layout: $(BUILD)/gds/lna60_core.gds $(BUILD)/gds/lna60_core.lef

$(BUILD)/gds/lna60_core.gds: layout/lna60_core.py
	mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=$@ -r layout/lna60_core.py

$(BUILD)/gds/lna60_core.lef: $(BUILD)/gds/lna60_core.gds layout/lna60_core_lef.py
	rm -f $@
	klayout -zz -rd gds=$< -rd lef=$@ -r layout/lna60_core_lef.py
	test -s $@

# picture of the drawn core for the docs, committed
layout-plot: layout
	klayout -zz -rd gds=$(BUILD)/gds/lna60_core.gds -rd png=doc/layout.png -r layout/snapshot.py

lvs: layout
	signoff run signoff/lna60_core.toml --only lvs

pex: layout
	signoff run signoff/lna60_core.toml --only pex

logic:
	BUILD=$(BUILD) bash benches/logic.sh

# sequencer through the stock ORFS flow, figures on stdout
flow:
	bash flow/run.sh $(BUILD)/flow

# One bench at one corner, nominal only, its Touchstone or noise file kept in $(BUILD)/results.
# The file is copied even when a figure misses, and the target then fails.
sparams: setup layout
	@status=0; signoff sim $(CONFIG) sparams --corner $(CORNER) --samples 0 || status=$$?; \
	mkdir -p $(BUILD)/results; \
	cp $(BUILD)/signoff/lna60.sim.sparams/spec/sparams/$(CORNER)/lna60.s2p $(BUILD)/results/lna60_$(CORNER).s2p || status=1; \
	exit $$status

noise: setup layout
	@status=0; signoff sim $(CONFIG) noise --corner $(CORNER) --samples 0 || status=$$?; \
	mkdir -p $(BUILD)/results; \
	cp $(BUILD)/signoff/lna60.sim.noise/spec/noise/$(CORNER)/noise.dat $(BUILD)/results/noise_$(CORNER).dat || status=1; \
	exit $$status

function: setup
	signoff sim $(CONFIG) function --corner $(CORNER)

# the Verilog-A model fitted at one corner, its .osdi and parameters kept in $(BUILD)/model
model: setup
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(BUILD)/model/signoff
	cp $(BUILD)/model/signoff/spec/model/$(CORNER)/hbt_stage.osdi $(BUILD)/model/
	cp $(BUILD)/model/signoff/spec/model/$(CORNER)/stage_models.param $(BUILD)/model/stage_models_$(CORNER).param

testmode: setup rtl schematic
	signoff sim $(CONFIG) selftest --corner $(CORNER) --samples 0

# Each block's shortest bench at the crossings that the four corners leave out,
# run by hand and recorded, never in CI. Every run goes ahead even after a miss,
# and the target fails at the end if any run missed a row.
CROSSINGS_CONFIG := crossings/lna60_crossings.toml
CROSSINGS := ss_cold_hv ff_hot_lv tt_cold tt_hot ss_hot_bcs ff_cold_wcs

.PHONY: crossings mismatch
crossings: setup rtl schematic layout
	@missed=""; \
	for corner in $(CROSSINGS); do \
	  for bench in sparams noise loop selftest; do \
	    samples=""; [ $$bench = selftest ] && samples="--samples 0"; \
	    echo "== $$bench at $$corner"; \
	    signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner $$samples --out $(BUILD)/crossings/$$corner/$$bench \
	      || missed="$$missed $$bench/$$corner"; \
	  done; \
	done; \
	if [ -n "$$missed" ]; then echo "crossings missed:$$missed"; exit 1; fi

# sparams and noise over 30 mismatch samples at the two passive crossings, which the sign-off
# rows over mismatch leave out, on the extracted core, outside CI
MISMATCH_CROSSINGS := ss_hot_bcs ff_cold_wcs
mismatch: setup layout
	@missed=""; \
	for corner in $(MISMATCH_CROSSINGS); do \
	  signoff sim $(CROSSINGS_CONFIG) sparams noise --corner $$corner --samples 30 -j $$(nproc) --out $(BUILD)/mismatch/$$corner \
	    || missed="$$missed $$corner"; \
	done; \
	if [ -n "$$missed" ]; then echo "mismatch missed:$$missed"; exit 1; fi

# Q3's current with every coil's DC resistance at a quarter and at four times its value,
# at the four sign-off corners on the extracted core, outside CI
.PHONY: coil-metal
coil-metal: setup layout
	signoff sim crossings/lna60_metal.toml coil_metal -j 4 --out $(BUILD)/coil_metal

# the whole check, as CI runs it
pytest: setup
	python3 -m pytest -q tests

# Every configuration runs even after one fails. Each verdict, the run's last line, is
# printed again at the end, and the target fails if any run failed.
signoff: setup rtl schematic layout
	@mkdir -p $(BUILD)/logs; failed=""; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  name=$$(basename $$config .toml); echo "signoff run $$config"; \
	  { signoff run -j $$(nproc) $$config; echo $$? > $(BUILD)/logs/signoff_$$name.status; } 2>&1 | tee $(BUILD)/logs/signoff_$$name.log; \
	  [ "$$(cat $(BUILD)/logs/signoff_$$name.status)" = 0 ] || failed="$$failed $$config"; \
	done; \
	echo "Verdicts:"; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  name=$$(basename $$config .toml); echo "  $$config: $$(tail -n 1 $(BUILD)/logs/signoff_$$name.log)"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

# the datasheet generator runs on CI's own sign-off run, into build/ so doc/ stays as committed
test: pytest signoff
	$(MAKE) datasheet DATASHEET_OUT=$(BUILD)/datasheet
	@echo "Open items (signoff/pending):"
	@grep -v -e '^#' -e '^$$' signoff/pending || echo "(none)"

# datasheet and its plots from a finished sign-off run, which this target does not start
SIGNOFF_RUNS ?= $(BUILD)/signoff
DATASHEET_OUT ?= doc
.PHONY: datasheet
datasheet: setup
	python3 doc/datasheet_gen.py --run $(SIGNOFF_RUNS)/lna60 --core-run $(SIGNOFF_RUNS)/lna60_core --out $(DATASHEET_OUT) $(DATASHEET_FLAGS)

# CPU cost of CI: each bench once at tt, alone, times the runs that CI makes of it, into
# doc/ci_cost.md. It also runs the landed quiet bench of the reference commit to place the
# machine, so it takes about 20 minutes on one core. Outside CI.
ci-cost: setup rtl schematic layout
	python3 doc/ci_cost_gen.py

# How far each RF row moves with each stage's current and size, at the four corners on the
# extracted core, into doc/sensitivity.md. About 10 CPU-minutes. Outside CI.
.PHONY: sensitivity
sensitivity: setup layout
	python3 doc/sensitivity_gen.py
