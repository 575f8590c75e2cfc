# ------------------------------------------------------------
# Makefile  build and test targets for cuarta-flash
# ------------------------------------------------------------

PYTHON  ?= python3
NGSPICE ?= ngspice

BUILD   := build
ENCODER := $(BUILD)/encoder

ENCODER_SOURCES := rtl/cuarta_encoder_cosim.sv rtl/cuarta_encoder.sv

.PHONY: all deps encoder converter sweeps model-records test clean layout reset flow

all: converter layout

# ------------------------------------------------------------
# Python packages
# ------------------------------------------------------------

deps: $(BUILD)/requirements.stamp

$(BUILD)/requirements.stamp: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------
# Encoder for d_cosim
# ------------------------------------------------------------

# vlnggen names its library after the first source ending in .v, so the
# wrapper is copied under that name. ngspice exits 0 even when Verilator
# fails, so the library itself is checked.
encoder: $(ENCODER)/cuarta_encoder_cosim.so

$(ENCODER)/cuarta_encoder_cosim.so: $(ENCODER_SOURCES)
	rm -rf $(ENCODER)
	mkdir -p $(ENCODER)
	cp rtl/cuarta_encoder_cosim.sv $(ENCODER)/cuarta_encoder_cosim.v
	cd $(ENCODER) && $(NGSPICE) vlnggen -- -Wall --top-module cuarta_encoder_cosim \
	    cuarta_encoder_cosim.v $(CURDIR)/rtl/cuarta_encoder.sv > vlnggen.log 2>&1
	@test -f $@ || { cat $(ENCODER)/vlnggen.log; echo "no $@ built"; exit 1; }

# ------------------------------------------------------------
# Converter at typical
# ------------------------------------------------------------

STAIRCASE_RUN := $(BUILD)/signoff/cuarta_flash.sim.staircase/spec/staircase/tt

converter: deps encoder layout
	signoff sim signoff/cuarta_flash.toml staircase --corner tt
	$(PYTHON) tools/plot_staircase.py $(STAIRCASE_RUN)/staircase.rec $(BUILD)/staircase_tt.png \
	    --title "Staircase at tt, 250 MS/s, extracted slice"

# ------------------------------------------------------------
# Longer runs, outside CI
# ------------------------------------------------------------

# Each block's shortest bench at the crossings between the locked corners,
# recorded in doc/verification.rst, and a long offset run, not run yet.
CROSSINGS := ss_hot,ff_low_hot,ff_cold,ss_passives_low,ff_passives_high

sweeps: deps encoder layout
	signoff sim signoff/sweeps/crossings.toml decision range_decision deadline history trim \
	    --corner $(CROSSINGS) --samples 2 -j 6 --out $(BUILD)/signoff/crossings
	signoff sim signoff/cuarta_flash.toml offset --corner tt --samples 300 -j 6 --out $(BUILD)/signoff/offset300

# The model's long records at tt from the parameters of one model bench run
# (the first of two mismatch samples, extracted slice): SNDR against
# amplitude with the adaptive and the fixed full ladder, the spectrum at
# 0.7 Vpp, and INL and DNL from a fine ramp. The two plots go to doc/.
MODEL_RUN := $(BUILD)/signoff/cuarta_flash.sim.model/spec/model/tt_sample_1

model-records: deps layout
	signoff sim signoff/cuarta_flash.toml model --corner tt --samples 2
	$(PYTHON) tools/model_sweeps.py $(MODEL_RUN)/model.params $(BUILD)/model_records --plots doc \
	    > $(BUILD)/model_records.txt
	cat $(BUILD)/model_records.txt

# ------------------------------------------------------------
# Core slice layout
# ------------------------------------------------------------

# Magic exits 0 when the script stops on an error, so the GDS is checked.
layout:
	rm -f $(BUILD)/layout/core_slice.gds
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/core_slice.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@test -f $(BUILD)/layout/core_slice.gds || { tail -20 $(BUILD)/layout/magic.log; echo "no core_slice.gds built"; exit 1; }

# ------------------------------------------------------------
# Encoder reset test and flow
# ------------------------------------------------------------

reset:
	$(PYTHON) tools/reset_test.py

flow:
	$(PYTHON) flow/run_flow.py

# ------------------------------------------------------------
# Tests
# ------------------------------------------------------------

test: deps encoder layout
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)/encoder
