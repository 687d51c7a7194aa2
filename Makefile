# walnut-window: 4-bit windowed time-based error ADC (IHP SG13G2).
# Targets:
#   make cosim      Verilator library of the encoder for ngspice's d_cosim (build/cosim/encoder.so)
#   make test       short tests of the measurement scripts and the model (pytest)
#   make convert    one conversion run at typical (the main job): prints the bench's figures
#   make signoff    the whole sign-off (signoff run) on every configuration in signoff/
#   make kit        VT and KP of sg13_lv NMOS at the five corners (model/kit_vtkp.json, generated)
#   make bias-scan  five-corner Level-1 scan of the VTC bias, with the PSP sweep at typical and its plot
#   make cpu        CPU seconds per conversion of the whole circuit (one thread), from the convert run
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
COSIM := $(BUILD)/cosim/encoder.so
RTL := rtl/encoder_cosim.sv rtl/encoder.sv

.PHONY: all cosim test convert signoff kit bias-scan vtc-sweep cpu clean

all: cosim

# vlnggen names its output after the first *.v argument; with *.sv sources it writes '.so', which is
# renamed here. Verilator is called through ngspice's own script so that the shim matches ngspice.
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module encoder_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/cosim/.so || { cat $(BUILD)/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(BUILD)/cosim/.so $@

cosim: $(COSIM)

test:
	$(PYTHON) -m pytest -q tools/tests model/tests

convert: cosim
	signoff sim signoff/tadc.toml convert --corner typical

signoff: cosim
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml|signoff/scratch_*) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg; done

kit:
	$(PYTHON) model/extract.py

vtc-sweep:
	$(PYTHON) tools/blocksim.py typical benches/blocks/vtc_sweep.sp --out $(BUILD)/blocks/vtc_sweep

bias-scan: vtc-sweep
	$(PYTHON) model/scan.py --plot --psp $(BUILD)/blocks/vtc_sweep/vtc_sweep.txt

cpu: cosim
	$(PYTHON) tools/cpu_per_conversion.py

clean:
	rm -rf $(BUILD)

# The test command of README and CI: the encoder's library, the short tests, then the whole sign-off.
.PHONY: check
check: cosim test signoff
