# Fabric clock generator
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_DEPS := build/python-deps.stamp

.PHONY: all python-deps loop loop-transistors build test signoff report results crossings flow flow-plot clean

all: loop

# Pinned Python packages, installed again only when requirements.txt or the interpreter changes. The stamp
# holds the interpreter, because a stamp left by another one would skip the install.
python-deps: $(PYTHON_DEPS)

ifneq ($(shell cat $(PYTHON_DEPS) 2>/dev/null),$(PYTHON))
.PHONY: $(PYTHON_DEPS)
endif

$(PYTHON_DEPS): requirements.txt
	$(PYTHON) -m pip install -r requirements.txt
	mkdir -p $(@D)
	echo '$(PYTHON)' > $@

# Settling run of the closed loop at one corner, with its lock-transient plot
loop: build $(PYTHON_DEPS)
	$(PYTHON) -m pllbench.loop --corner $(CORNER) --run settling
	$(PYTHON) -m pllbench.plot_lock build/loop/$(CORNER)/lock.npz doc/plots/lock_$(CORNER).png \
		"Settling run at $(CORNER), schematic, behavioural oscillator and divider"

# Whole transistor loop of 1.2 us from the preset, outside CI (about four CPU hours a corner)
loop-transistors: build $(PYTHON_DEPS)
	$(PYTHON) -m pllbench.loop --corner $(CORNER) --run whole

build: build/rtl/modulator.vvp

build/rtl/modulator.vvp: $(wildcard rtl/*.sv) benches/cosim/modulator_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -y rtl -Y .sv -o $@ benches/cosim/modulator_cosim.sv

test: build $(PYTHON_DEPS)
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff: $(PYTHON_DEPS)
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Tuning curves and the wire-load report from the last whole signoff run; RUN names that run
SPEC ?= build/signoff/fabric_pll/spec
report: $(PYTHON_DEPS)
	$(PYTHON) -m pllbench.plot_tuning $(SPEC) doc/plots/tuning_curves.png "Tuning curves, schematic, $(RUN)"
	$(PYTHON) tools/wire_loads.py $(SPEC) --run "$(RUN)"

# Rows of the specification from the last whole signoff run, into the datasheet; RUN names that run
results: $(PYTHON_DEPS)
	$(PYTHON) tools/results_table.py $(SPEC) --run "$(RUN)" --out doc/datasheet.md

# Logic through the stock flow, and the picture of its routed layout
FLOW_RESULTS := build/flow/results/asap7/fabric_pll_logic/base
flow:
	bash flow/run.sh

flow-plot: $(FLOW_RESULTS)/6_final.gds
	$(PYTHON_EXE) flow/plot.py $< $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp doc/plots/routed_logic.png

$(FLOW_RESULTS)/6_final.gds:
	bash flow/run.sh

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: $(PYTHON_DEPS)
	$(PYTHON) tools/crossings.py

# One block deck by hand, e.g. make block-vco CORNER=ss
block-%: $(PYTHON_DEPS)
	$(PYTHON) tools/run_deck.py benches/blocks/$*.sp --corner $(CORNER)

clean:
	rm -rf build
