# ----------------------------------------------------------------------------
# Makefile  builds the sequencer views and runs the benches
# ----------------------------------------------------------------------------
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIG     := signoff/stim.toml
CORNER     ?= tt
PYTHON     ?= python3

RTL        := rtl/sequencer.sv
COSIM_RTL  := rtl/sequencer_cosim.sv $(RTL)
KIT_VLOG   := $(KIT)/verilog/sg13g2_stdcell.v $(KIT)/verilog/sg13g2_udp.v
VLNGGEN    ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))

.PHONY: all cosim cells pulse check signoff unit bench clean

all: cosim cells

# Sequencer for d_cosim
# The channel benches load the Verilator build, because the Icarus bridge reports
# an error whenever ngspice steps back in time. Icarus runs the RTL tests.
cosim: build/sequencer_cosim.so build/sequencer.vvp

build/sequencer_cosim.so: $(COSIM_RTL) rtl/sim/sg13g2_lgcp_1.v | build
	rm -rf build/vl && mkdir -p build/vl
	cp rtl/sim/sg13g2_lgcp_1.v $(COSIM_RTL) build/vl/
	cd build/vl && ngspice -- $(VLNGGEN) --top-module sequencer_cosim -Wno-fatal \
	    sg13g2_lgcp_1.v sequencer.sv sequencer_cosim.sv > vlnggen.log 2>&1 < /dev/null
	test -f build/vl/sg13g2_lgcp_1.so
	cp build/vl/sg13g2_lgcp_1.so $@

build/sequencer.vvp: $(COSIM_RTL) | build
	iverilog -g2012 -gno-specify -s sequencer_cosim -o $@ $(COSIM_RTL) $(KIT_VLOG)

# Gate-level sequencer as kit-cell transistors, for the idle bench
cells: build/sequencer_cells.sp

build/sequencer_cells.v: $(RTL) scripts/synth.tcl | build
	SYNTH_OUT=$@ yosys -q -l build/synth.log -c scripts/synth.tcl

build/sequencer_cells.sp: build/sequencer_cells.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(KIT)/spice/sg13g2_stdcell.spice sequencer_cells $@

build:
	mkdir -p build

# Main job: the rated pulse at one corner, and its plot
pulse: all
	signoff sim $(CONFIG) channel --corner $(CORNER)
	$(PYTHON) scripts/plot_pulse.py build/signoff/stim.sim.channel/spec/channel/$(CORNER)/waves.txt doc/pulse.png

# One bench at one corner while designing: make bench BENCH=loop CORNER=ss
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Tests
unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check: unit signoff

clean:
	rm -rf build
