PYTHON ?= python3
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS = cells/lo_buffer.spice cells/gate_driver.spice cells/pa_core.spice cells/pa_supply.spice cells/bias_gen.spice \
	cells/out_xfmr.spice cells/burstamp_analog.spice
CONFIG = signoff/burstamp.toml
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim synth probes layout extract test pytest signoff typical x2-sweep crossed-corners clean

all: cosim synth probes layout extract model

cosim: build/cosim/wake_seq_cosim.so

# vlnggen names its library after the first source ending in .v, so the sources are copied under that name
build/cosim/wake_seq_cosim.so: rtl/wake_seq.sv benches/wake_seq_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp benches/wake_seq_cosim.sv build/cosim/wake_seq_cosim.v
	cp rtl/wake_seq.sv build/cosim/wake_seq.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module wake_seq_cosim wake_seq_cosim.v wake_seq.v > vlnggen.log 2>&1
	test -f $@

synth: build/synth/wake_seq_cells.spice

build/synth/wake_seq.v: rtl/wake_seq.sv synth/wake_seq.tcl
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c synth/wake_seq.tcl

build/synth/wake_seq_cells.spice: build/synth/wake_seq.v burstamp/gate_netlist.py
	$(PYTHON) burstamp/gate_netlist.py $< $(KIT_CELLS) $@

probes: build/gen/wake_probes.inc

build/gen/wake_probes.inc: $(CELLS) burstamp/probes.py
	mkdir -p build/gen
	$(PYTHON) -m burstamp.probes $@ $(CELLS)

# every block with a script in layout/ is drawn, extracted and pictured
BLOCKS = pa_core lo_buffer gate_driver bias_gen pa_supply
DRAWN = $(filter $(BLOCKS),$(patsubst layout/%.py,%,$(wildcard layout/*.py)))

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=doc/%_layout.png)

build/layout/%.gds: layout/%.py layout/kit.py cells/%.spice
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/$*.py $@

# the pictures are committed, so each is remade only when its layout changes
doc/%_layout.png: build/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

extract: $(DRAWN:%=build/extract/%.spice)

.PRECIOUS: build/layout/%.gds build/extract/%.magic.spice

# Magic exits 0 on a failed read, so the netlist itself is checked
build/extract/%.magic.spice: build/layout/%.gds layout/extract.tcl
	rm -rf build/extract/$* && mkdir -p build/extract/$*
	cd build/extract/$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl > magic.log 2>&1
	grep -q "^.subckt $*" build/extract/$*/$*.magic.spice
	mv build/extract/$*/$*.magic.spice $@

build/extract/%.spice: build/extract/%.magic.spice cells/%.spice burstamp/fingers.py
	$(PYTHON) -m burstamp.fingers $< cells/$*.spice $@ --source build/layout/$*.gds

.PHONY: model model-bursts

model: build/model/burstamp.osdi

# the old library goes first, so that a failed compile leaves none for the benches to load
build/model/burstamp.osdi: model/burstamp.va
	mkdir -p build/model
	rm -f $@
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	test -f $@

# fits the model at tt through its own bench, then runs the bursts and the supply sweep on the model alone
model-bursts: all
	rm -rf build/model/bursts_fit
	signoff sim $(CONFIG) model --corner tt --out build/model/bursts_fit
	$(PYTHON) -m burstamp.bursts build/model/bursts_fit build/model/bursts doc

# every configuration in signoff/, the locked limits file aside
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests; status=$$?; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

typical: all
	signoff sim $(CONFIG) chain --corner tt --samples 0
	signoff sim $(CONFIG) wake --corner tt

x2-sweep:
	$(PYTHON) -m burstamp.x2sweep

# the shortest bench of each block at crossings outside the locked corners, recorded in doc/crossed_corners.rst
crossed-corners: all
	bin/crossed-corners

.PHONY: seq-bench seq-reset seq-flow

seq-bench:
	SIGNOFF_DIR=build/seq/bench bash benches/seq_bench.sh

seq-reset:
	SIGNOFF_DIR=build/seq/reset bash benches/seq_reset.sh

seq-flow:
	SIGNOFF_DIR=build/seq/flow bash flow/wake_seq/run.sh

DATASHEET_CORES ?= 2
DATASHEET_SUPPLIES = 1.62,1.71,1.8,1.89,1.98
MODEL_SUPPLY_CSV ?= doc/model_supply.csv

.PHONY: datasheet datasheet-runs datasheet-curves datasheet-tables

datasheet: datasheet-runs
	$(MAKE) datasheet-curves datasheet-tables

# A missed row also ends signoff sim non-zero, and only the extracted core is held to the rows, so the schematic
# run's status is not checked. The tables fail on any figure that a run did not give.
datasheet-runs: all
	signoff sim -j $(DATASHEET_CORES) $(CONFIG) chain wake powerdown --schematic --samples 0 \
		--out build/datasheet/schematic; test -f build/datasheet/schematic/spec/values.csv
	signoff sim -j $(DATASHEET_CORES) $(CONFIG) chain --corner tt --at vdd=$(DATASHEET_SUPPLIES) --samples 0 \
		--out build/datasheet/chain_supply
	signoff sim -j $(DATASHEET_CORES) $(CONFIG) wake --corner tt --out build/datasheet/wake_tt

# the model line is drawn once the model's CSV exists
datasheet-curves:
	$(PYTHON) -m burstamp.curves $(addprefix --model ,$(wildcard $(MODEL_SUPPLY_CSV)))

datasheet-tables:
	$(PYTHON) -m burstamp.datasheet

clean:
	rm -rf build
