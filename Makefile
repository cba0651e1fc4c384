# ----------------------------------------------------------------------------
# Makefile  builds the sequencer views and runs the benches
# ----------------------------------------------------------------------------
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIG     := signoff/stim.toml
CORNER     ?= tt
JOBS       ?= 8
PYTHON     ?= python3

RTL        := rtl/sequencer.sv
COSIM_RTL  := rtl/sequencer_cosim.sv $(RTL)
KIT_VLOG   := $(KIT)/verilog/sg13g2_stdcell.v $(KIT)/verilog/sg13g2_udp.v
VLNGGEN    ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))

.PHONY: all cosim cells layout model pads model-params python-packages pulse check signoff unit bench crossings reset-discharge transfer-low short-phases trim-ranges clean

all: cosim cells layout model pads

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
	cp build/vl/sg13g2_lgcp_1.so $@.new && mv $@.new $@

build/sequencer.vvp: $(COSIM_RTL) | build
	iverilog -g2012 -gno-specify -s sequencer_cosim -o $@.new $(COSIM_RTL) $(KIT_VLOG) && mv $@.new $@

# Sequencer and channel model over every code, for the model bench
model: build/stim_model_sweep/Vstim_model_sweep

MODEL_RTL := rtl/sim/stim_model_sweep.sv rtl/sequencer.sv rtl/stim_model.sv rtl/sim/sg13g2_lgcp_1.v

build/stim_model_sweep/Vstim_model_sweep: $(MODEL_RTL) | build
	rm -rf build/stim_model_sweep.new && mkdir -p build/stim_model_sweep.new
	cd build/stim_model_sweep.new && verilator --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style \
	    --top-module stim_model_sweep $(addprefix ../../,$(MODEL_RTL)) > verilator.log 2>&1
	cp build/stim_model_sweep.new/obj_dir/Vstim_model_sweep build/stim_model_sweep.new/
	rm -rf build/stim_model_sweep && mv build/stim_model_sweep.new build/stim_model_sweep

# Model parameters at tt for the sequencer bench, from the model bench's own run
model-params: all
	signoff sim $(CONFIG) model --corner tt
	cp build/signoff/stim.sim.model/spec/model/tt/model_params.txt rtl/stim_model_tt.params

# Gate-level sequencer as kit-cell transistors, for the idle bench
cells: build/sequencer_cells.sp

build/sequencer_cells.v: $(RTL) scripts/synth.tcl | build
	SYNTH_OUT=$@ yosys -q -l build/synth.log -c scripts/synth.tcl

build/sequencer_cells.sp: build/sequencer_cells.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(KIT)/spice/sg13g2_stdcell.spice sequencer_cells $@

# Electrode pad for the benches
# The kit's analog pad with its 60 parallel clamp fingers merged into four
# devices, the same load at about a quarter of the pads' device evaluations
# (tests/test_pad_merge.py compares it with the kit's cell).
KIT_PADS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi

pads: build/pads/pad_analog_merged.sp

build/pads/pad_analog_merged.sp: scripts/merge_pad.py $(KIT_PADS) | build
	mkdir -p build/pads
	$(PYTHON) scripts/merge_pad.py $(KIT_PADS) $@.new && mv $@.new $@

# Drawn charging core and its picture
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/gds/ctdac_core.gds

build/gds/ctdac_core.gds: scripts/layout_ctdac_core.py scripts/layout_kit.py | build
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd gds=$@.new.gds -rd png=doc/ctdac_core.png \
	    -r scripts/layout_ctdac_core.py
	mv $@.new.gds $@

build:
	mkdir -p build

# Python packages of the plots and tests
# A fresh machine's Python has NumPy but not matplotlib or pytest.
python-packages:
	$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || \
	    $(PYTHON) -m pip install -q --disable-pip-version-check numpy matplotlib pytest

# Main job: the rated pulse at one corner, and its plot
pulse: all python-packages
	signoff sim $(CONFIG) channel --corner $(CORNER)
	$(PYTHON) scripts/plot_datasheet.py pulse build/signoff/stim.sim.channel/spec/channel/$(CORNER)/waves.txt doc/pulse.png

# One bench at one corner while designing: make bench BENCH=loop CORNER=ss
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Crossings of the ranges, outside sign-off: make crossings
# Each block's shortest bench runs once at each crossing corner, and its log
# is kept in build/crossings for doc/crossings.rst.
CROSSINGS        := benches/crossings.toml
CROSSING_CORNERS := ff_hot_low ss_passives_bcs ff_passives_wcs
CROSSING_BENCHES := droop loop startup compliance

crossings: all
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do \
	        signoff sim $(CROSSINGS) $$bench --corner $$corner \
	            > build/crossings/$$bench.$$corner.log 2>&1; \
	        echo "$$bench $$corner exit $$?"; \
	    done; \
	done | tee build/crossings/summary.txt

# Reset in the middle of CATHODIC, outside sign-off: make reset-discharge
# The electrode carries a series capacitor, and the bench prints what is left
# on it 50 us after RST_N falls, at each corner of the channel.
reset-discharge: all
	mkdir -p build/reset_discharge
	for corner in tt ss ff; do \
	    signoff sim benches/extra.toml reset_discharge --corner $$corner \
	        --out build/signoff/extra.$$corner > build/reset_discharge/$$corner.log 2>&1; \
	    echo "reset_discharge $$corner exit $$?"; \
	done | tee build/reset_discharge/summary.txt

# Transfer at codes 0 to 32, outside sign-off: make transfer-low
# Five runs of seven codes cover each range at each corner, four at a time. The
# plot and its table show the codes of a run that stopped as gaps, and the
# target then fails, naming them.
TRANSFER_LOW := build/transfer_low

transfer-low: all python-packages
	mkdir -p $(TRANSFER_LOW)
	signoff sim benches/extra.toml transfer_low --corner tt,ss,ff -j 4 \
	    --at first=0,7,14,21,28 --at high_range=0,1 \
	    --out $(TRANSFER_LOW)/runs > $(TRANSFER_LOW)/sim.log 2>&1; \
	    status=$$?; echo "transfer_low exit $$status" | tee $(TRANSFER_LOW)/summary.txt; \
	    $(PYTHON) scripts/plot_datasheet.py transfer-low $(TRANSFER_LOW)/runs doc/transfer_low.png \
	        $(TRANSFER_LOW)/table.txt && test $$status -eq 0

# Short phases, outside sign-off: make short-phases
# The linearity bench at T_PHASE = 1, 2, 5 and 10 with two sets of low codes,
# both ranges, every corner. A phase too short for a plateau leaves the
# endpoint error out. The target fails if any run stops or gives no figure.
SHORT_PHASES := build/short_phases

short-phases: all python-packages
	mkdir -p $(SHORT_PHASES)
	for codes in "1 2 4 8" "3 5 6 11"; do \
	    set -- $$codes; name=codes_$$1_$$2_$$3_$$4; \
	    signoff sim $(CONFIG) linearity --corner tt,ss,ff -j 6 \
	        --at t_phase=1,2,5,10 --at t_gap=5 --at high_range=0,1 \
	        --at code_a=$$1 --at code_b=$$2 --at code_c=$$3 --at code_d=$$4 \
	        --out $(SHORT_PHASES)/$$name > $(SHORT_PHASES)/$$name.log 2>&1; \
	    grep '^linearity ' $(SHORT_PHASES)/$$name.log; \
	done | tee $(SHORT_PHASES)/summary.txt; \
	! grep -q 'ngspice\|gave no value\|measure.py' $(SHORT_PHASES)/summary.txt

# Trim in both ranges with code 16, outside sign-off: make trim-ranges
# The trim bench on 10 samples at tt in each range, each sample also running
# code 16 at the rated pulse untrimmed and with its word. The target fails if
# any sample gives no word or no figure.
TRIM_RANGES := build/trim_ranges

trim-ranges: all python-packages
	mkdir -p $(TRIM_RANGES)
	for range in 0 1; do \
	    signoff sim $(CONFIG) trim --corner tt --samples 10 -j $(JOBS) \
	        --at high_range=$$range --at code16=1 \
	        --out $(TRIM_RANGES)/range_$$range > $(TRIM_RANGES)/range_$$range.log 2>&1; \
	    grep '^trim \|^row ' $(TRIM_RANGES)/range_$$range.log; \
	done | tee $(TRIM_RANGES)/summary.txt; \
	! grep -q 'gave no value\|failed' $(TRIM_RANGES)/summary.txt

# Tests
unit: python-packages
	$(PYTHON) -m pytest -q tests

# The drawn core's configuration is short, so it runs beside the channel's and
# its report follows. Both verdicts count.
signoff: all
	mkdir -p build
	signoff run signoff/ctdac_core.toml > build/ctdac_core_signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); status=$$?; \
	wait $$core; core_status=$$?; \
	cat build/ctdac_core_signoff.log; \
	test $$status -eq 0 && test $$core_status -eq 0

check: unit signoff

clean:
	rm -rf build
