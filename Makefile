SIGNOFF ?= signoff
CONFIG := signoff/mudtone.toml
PYTHON ?= python3
CORNER ?= tt
KIT_CORNER ?= tt
PDK_ROOT ?= /opt/pdk

.PHONY: all deps rtl kit model gds extracted lef stub layout-plot rf-plot rf-caps tx plots datasheet-plots crossings record test ctrl-bench ctrl-flow signoff sim clean

all: rtl kit model extracted

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

rtl: build/ctrl.vvp

build/ctrl.vvp: rtl/ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# behavioural model, loaded by the model benches with pre_osdi
model: build/model/mudtone.osdi

build/model/mudtone.osdi: model/mudtone.va
	mkdir -p build/model
	openvaf $< -o $@

# kit models for the block testbenches, which run under plain ngspice
kit: build/kit.spice

build/kit.spice:
	mkdir -p build
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(KIT_CORNER)" > $@

# drawn cores; their connectivity and sizes come from the schematic files
RF_CORE_SCHEMATICS := spice/rf_core.spice spice/coupler.spice spice/gm.spice spice/mux.spice spice/mixer.spice spice/summer.spice

gds: build/gds/shaper.gds build/gds/rf_core.gds

build/gds/shaper.gds: layout/shaper.py layout/drawing.py spice/shaper.spice spice/shaper_path.spice spice/ota_fc.spice spice/capbank.spice
	$(PYTHON) layout/shaper.py

build/gds/rf_core.gds: layout/rf_core.py layout/drawing.py $(RF_CORE_SCHEMATICS)
	$(PYTHON) layout/rf_core.py

# extracted cores with their fingers merged, which the benches simulate
extracted: build/merged/shaper.spice build/merged/rf_core.spice

build/merged/shaper.spice: build/gds/shaper.gds layout/merge_fingers.py
	mkdir -p build/merged
	$(SIGNOFF) extract layout/extract.toml shaper
	$(PYTHON) layout/merge_fingers.py build/extracted/shaper.spice $@

build/merged/rf_core.spice: build/gds/rf_core.gds layout/merge_fingers.py
	mkdir -p build/merged
	$(SIGNOFF) extract layout/extract.toml rf_core
	$(PYTHON) layout/merge_fingers.py build/extracted/rf_core.spice $@

# abstracts of the drawn cores, for placing the IP in a top level
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
lef: build/lef/shaper.lef build/lef/rf_core.lef

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	mkdir -p build/lef
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/$*.log 2>&1
	test -s $@

# the IP's ports for a digital top level, read as a blackbox
stub: rtl/mudtone_tx.v tests/cases/stub_top.sv
	yosys -q -p "read_verilog -lib rtl/mudtone_tx.v; read_verilog -sv tests/cases/stub_top.sv; hierarchy -check -top stub_top; stat"

layout-plot: build/gds/shaper.gds layout/plot_shaper.py
	$(PYTHON) layout/plot_shaper.py

rf-plot: build/gds/rf_core.gds layout/plot_shaper.py
	$(PYTHON) layout/plot_shaper.py 1200 900 build/gds/rf_core.gds doc/rf_core_layout.png

# capacitance of the carrier lines and the Gm drains in the extracted RF core, the carrier skew and the
# coupling between the I and Q paths
rf-caps: build/merged/rf_core.spice
	$(PYTHON) layout/rf_caps.py build/extracted/rf_core.spice

# whole modulator at one corner, both symbols, with and without supply ripple
tx: deps rtl extracted
	@echo "tx_wide at $(CORNER): two whole-circuit transients of 7.5 us side by side, about 10 to 20 minutes;"
	@echo "runs in build/sim/tx_wide, spectrum in build/plots/spectrum_tx_wide.png"
	$(SIGNOFF) sim $(CONFIG) tx_wide --corner $(CORNER) --samples 0 --out build/sim/tx_wide
	mkdir -p build/plots
	$(PYTHON) -m mudtone_meas.plot build/sim/tx_wide build/plots/spectrum_tx_wide.png

# refreshes the datasheet's copy of the plots from the last make tx
plots: build/plots/spectrum_tx_wide.png
	cp build/plots/spectrum_tx_wide.png doc/spectrum_tx_wide.png

# datasheet plots from a whole sign-off run, or from several signoff sim folders:
# make datasheet-plots RUN="build/sim/tx_wide_tt build/sim/tx_wide_ss_cold" CORNERS="tt ss_cold" PLOTS="spectrum sideband"
RUN ?= build/signoff/mudtone
CORNERS ?= tt ss_cold ff_hot
PLOTS ?= spectrum sideband mismatch layout
COMMIT ?= $(shell git rev-parse --short HEAD)

datasheet-plots: deps
	$(PYTHON) -m mudtone_meas.datasheet $(RUN) --commit $(COMMIT) --corners $(CORNERS) --plots $(PLOTS) --out doc

# crossings and the supply-ramp start-up, outside CI; rewrites doc/crossings.rst (several hours of CPU)
crossings: deps rtl extracted
	$(PYTHON) benches/crossings/run.py --out build/crossings

# 256 pseudo-random symbols through the model in both ranges, outside CI; about 15 minutes of CPU
# on two cores, runs in build/record, plot in doc/model_record.png
record: deps rtl model extracted
	$(PYTHON) -m mudtone_model record --out build/record --plot doc/model_record.png

# one bench at one corner: make sim BENCH=loops CORNER=ss_cold
sim: rtl model extracted
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

test: deps rtl
	$(PYTHON) -m pytest -q

# the logic's self-checking testbench in Icarus, built from source
ctrl-bench:
	$(PYTHON) benches/ctrl/run.py

# the logic through the stock OpenROAD flow on sky130hd into build/flow, timed at the slow and fast corners
ctrl-flow:
	$(PYTHON) flow/ctrl/run.py

signoff: rtl model extracted
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
