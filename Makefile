# walnut-window build
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
COSIM := $(BUILD)/cosim/encoder.so
PYTHON_EXE ?= /opt/eda/bin/python3
VTC_GDS := $(BUILD)/gds/vtc.gds
RTL := rtl/encoder_cosim.sv rtl/encoder.sv

.PHONY: all cosim test convert layout vtc-picture signoff kit bias-scan vtc-sweep cpu clean

all: cosim

# encoder library for d_cosim
# vlnggen names its output after the first *.v argument; with *.sv sources it writes '.so', which is
# renamed here. Verilator is called through ngspice's own script so that the shim matches ngspice.
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module encoder_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/cosim/.so || { cat $(BUILD)/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(BUILD)/cosim/.so $@

cosim: $(COSIM)

# short tests of the scripts and the model
test:
	$(PYTHON) -m pytest -q tools/tests model/tests

# convert bench at typical
convert: cosim layout
	signoff sim signoff/tadc.toml convert --corner typical

# VTC layout from the PCells of the kit, and its picture
layout: $(VTC_GDS)

$(VTC_GDS): layout/vtc.py
	$(PYTHON_EXE) layout/vtc.py

vtc-picture: layout
	$(PYTHON_EXE) layout/vtc.py --png doc/vtc_layout.png

# whole sign-off: every configuration runs, and the target fails if any of them does
signoff: cosim layout
	@status=0; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml|signoff/scratch_*) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg || status=1; done; exit $$status

# VT and KP of sg13_lv NMOS at the five corners
kit:
	$(PYTHON) model/extract.py

# PSP sweeps of the VTC: three Vconst finger sizes at the five corners (run with make -j2)
VTC_SWEEPS := $(foreach w,3 1.5 0.75,$(foreach c,typical slow fast slow_cold fast_hot,$(BUILD)/blocks/vtc_sweep/sweep_w$(w).$(c)/vtc_sweep.txt))

vtc-sweep: $(VTC_SWEEPS)

$(BUILD)/blocks/vtc_sweep/sweep_w%/vtc_sweep.txt: benches/blocks/vtc_sweep.sp cells/vtc.sp cells/vdl_cell.sp
	$(PYTHON) tools/blocksim.py $(subst .,,$(suffix $*)) benches/blocks/vtc_sweep.sp --param w4u=$(basename $*)u --param l4=$(basename $*)u --out $(@D)

# five-corner Level-1 scan of the VTC bias with the PSP sweeps
bias-scan: vtc-sweep
	$(PYTHON) model/scan.py --plot --runs $(BUILD)/blocks/vtc_sweep

# CPU seconds per conversion
cpu: cosim
	$(PYTHON) tools/cpu_per_conversion.py

clean:
	rm -rf $(BUILD)

# test command of README and CI: the encoder library, the short tests, then the whole sign-off
.PHONY: check
check: cosim test signoff
