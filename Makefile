# Fabric clock generator
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all loop build test signoff clean

all: loop

# Closed loop on transistors at one corner, with its lock-transient plot
loop: build
	$(PYTHON) -m pllbench.loop --corner $(CORNER)
	$(PYTHON) -m pllbench.plot_lock build/loop/$(CORNER)/lock.npz doc/plots/lock_$(CORNER).png

build: build/rtl/modulator.vvp

build/rtl/modulator.vvp: rtl/sigma_delta.sv benches/cosim/modulator_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ benches/cosim/modulator_cosim.sv rtl/sigma_delta.sv

test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# One block deck by hand, e.g. make block-vco CORNER=ss
block-%:
	$(PYTHON) tools/run_deck.py benches/blocks/$*.sp --corner $(CORNER)

clean:
	rm -rf build
