SIGNOFF ?= signoff
CONFIG := signoff/mudtone.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps rtl tx test signoff sim clean

all: rtl

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

rtl: build/ctrl.vvp

build/ctrl.vvp: rtl/ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# whole modulator at one corner, both symbols, with the output spectrum plotted
tx: deps rtl
	$(SIGNOFF) sim $(CONFIG) tx_wide --corner $(CORNER) --samples 0 --out build/sim/tx_wide
	$(PYTHON) -m mudtone_meas.plot build/sim/tx_wide doc/spectrum_tx_wide.png

# one bench at one corner: make sim BENCH=loops CORNER=ss_cold
sim: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

test: deps rtl
	$(PYTHON) -m pytest -q

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
