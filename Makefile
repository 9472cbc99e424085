BUILD ?= build
CONFIG := signoff/lna60.toml
CORNER ?= tt
VENV := $(BUILD)/venv

# benches call python3 for their post scripts, so the venv goes first on PATH
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: main setup rtl schematic logic sparams noise function testmode pytest signoff test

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

logic:
	BUILD=$(BUILD) bash benches/logic.sh

# one bench at one corner, Touchstone and noise files kept in $(BUILD)/results
sparams: setup
	signoff sim $(CONFIG) sparams --corner $(CORNER)
	mkdir -p $(BUILD)/results
	cp $(BUILD)/signoff/lna60.sim.sparams/spec/sparams/$(CORNER)/lna60.s2p $(BUILD)/results/lna60_$(CORNER).s2p

noise: setup
	signoff sim $(CONFIG) noise --corner $(CORNER)
	mkdir -p $(BUILD)/results
	cp $(BUILD)/signoff/lna60.sim.noise/spec/noise/$(CORNER)/noise.dat $(BUILD)/results/noise_$(CORNER).dat

function: setup
	signoff sim $(CONFIG) function --corner $(CORNER)

testmode: setup rtl schematic
	signoff sim $(CONFIG) selftest --corner $(CORNER) --samples 0

# the whole check, as CI runs it
pytest: setup
	python3 -m pytest -q tests

signoff: setup rtl schematic
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run -j $$(nproc) $$config || exit 1; done

test: pytest signoff
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
