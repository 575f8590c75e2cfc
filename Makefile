# ------------------------------------------------------------
# Makefile  build and test targets for cuarta-flash
# ------------------------------------------------------------

PYTHON  ?= python3
NGSPICE ?= ngspice

BUILD   := build
ENCODER := $(BUILD)/encoder

ENCODER_SOURCES := rtl/cuarta_encoder_cosim.sv rtl/cuarta_encoder.sv

.PHONY: all encoder converter sweeps test clean

all: converter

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

converter: encoder
	signoff sim signoff/cuarta_flash.toml staircase --corner tt
	$(PYTHON) tools/plot_staircase.py $(STAIRCASE_RUN)/staircase.rec $(BUILD)/staircase_tt.png \
	    --title "Staircase at tt, 250 MS/s, schematic"

# ------------------------------------------------------------
# Longer runs, outside CI
# ------------------------------------------------------------

# Staircase at two crossings that the ranges allow and a long offset run.
# None of these has been run yet.
sweeps: encoder
	signoff sim signoff/cuarta_flash.toml staircase --corner ss --at temp=125
	signoff sim signoff/cuarta_flash.toml staircase --corner ff --at temp=-40
	signoff sim signoff/cuarta_flash.toml offset --corner tt --samples 300

# ------------------------------------------------------------
# Tests
# ------------------------------------------------------------

test: encoder
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)/encoder
