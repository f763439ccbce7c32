PYTHON ?= python3
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS = cells/lo_buffer.spice cells/gate_driver.spice cells/pa_core.spice cells/pa_supply.spice cells/bias_gen.spice \
	cells/out_xfmr.spice cells/burstamp_analog.spice
CONFIG = signoff/burstamp.toml

.PHONY: all cosim synth probes test pytest signoff typical x2-sweep clean

all: cosim synth probes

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

test: all
	$(PYTHON) -m pytest -q tests; tests=$$?; signoff run $(CONFIG); verdict=$$?; exit $$(( tests || verdict ))

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

typical: all
	signoff sim $(CONFIG) chain --corner tt --samples 0
	signoff sim $(CONFIG) wake --corner tt

x2-sweep: all
	$(PYTHON) -m burstamp.x2sweep

clean:
	rm -rf build
