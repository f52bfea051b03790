CONFIG := signoff/boophase.toml
CORNER ?= tt
VENV := build/venv
PYTHON_BASE ?= /usr/bin/python3

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test layout phasor slope mismatch offsets decision front_end model model_seeds agreement logic flow range mismatch-range crossings converter mismatch-extracted datasheet-runs plots signoff

setup: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest klayout
	touch $@

test: setup
	python3 -m pytest -q

DECODER_VVP := build/cosim/decoder.vvp

# the decoder that the phasor bench loads in d_cosim, at a 1 ps timescale because ngspice's
# Icarus shim never advances a design at Icarus's default of 1 s
$(DECODER_VVP): rtl/decoder.sv
	mkdir -p $(@D)
	echo '+timescale+1ps/1ps' > $(@D)/decoder.cmd
	iverilog -g2012 -s decoder -c $(@D)/decoder.cmd -o $@ rtl/decoder.sv

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the drawn macro and each of its blocks, build/layout/*.gds, the macro's abstract written by Magic,
# and the decoder for the whole-circuit runs; the drawing is made again only when a drawing script
# or a netlist is newer than the abstract, which is written last
LAYOUT_STAMP := build/layout/boophase.lef

layout: setup $(DECODER_VVP) $(LAYOUT_STAMP)

$(LAYOUT_STAMP): $(wildcard layout/*.py) layout/lef.tcl $(wildcard circuits/*.sp) | $(VENV)/ready
	python3 layout/macro.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/layout/lef.log 2>&1
	grep -q "^MACRO boophase" $@

# the phasor turn at one corner, with the code sequence of the 100 mV run
phasor: setup layout
	signoff sim $(CONFIG) phasor --corner $(CORNER)
	cat build/signoff/boophase.sim.phasor/spec/phasor/$(CORNER)_amp_0.1/phasor_states.txt

slope mismatch offsets decision front_end model model_seeds agreement: setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the decoder's testbenches in Icarus, and its stock OpenROAD flow timed on the extracted macro's
# clk_out and code edges
logic: setup
	signoff sim $(CONFIG) $@ --corner tt

flow: setup layout
	signoff sim $(CONFIG) $@ --corner tt

# the ends of the input range at the slow and fast corners, outside CI
range: setup layout
	signoff sim $(CONFIG) phasor --corner ss_hot,ss_cold,ff_cold --at amp=0.03,0.6 --out build/range

# the mismatch samples at the ends of the input range, outside CI; the untrimmed converter misses
# the 10 deg margin row at 30 mV, so this command ends with misses and exits 1
mismatch-range: setup layout
	signoff sim $(CONFIG) mismatch --corner tt --samples 20 --at amp=0.03,0.6 --out build/mismatch_range

# the crossings of the ranges that the locked corners leave out, outside CI
CROSSINGS := ss_cold_typ,ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high
crossings: setup $(DECODER_VVP)
	signoff sim benches/crossings.toml headroom --out build/crossings_headroom
	signoff sim benches/crossings.toml phasor decision front_end --corner $(CROSSINGS) --out build/crossings

# the delays and duty cycle of a data converter and the clock converter at every corner, outside CI
converter: setup
	signoff sim benches/crossings.toml converter --out build/converter

# the mismatch samples on the extracted core, outside CI
mismatch-extracted: setup layout
	signoff sim benches/extracted.toml mismatch --out build/mismatch_extracted

# the datasheet's runs outside CI: the phasor over the input range and the power of each block at tt
datasheet-runs: setup layout
	signoff sim benches/datasheet.toml phasor --corner tt --at amp=0.03,0.05,0.1,0.2,0.4,0.6 --out build/datasheet
	signoff sim benches/datasheet.toml power --corner tt --out build/datasheet_power

# the datasheet's curves from the last sign-off run and the datasheet runs, with matplotlib;
# COMMIT names the commit those runs were made on
COMMIT ?= $(shell git rev-parse --short HEAD)
plots: setup
	$(VENV)/bin/pip install --quiet matplotlib
	python3 doc/plots.py $(COMMIT)

signoff: setup layout
	signoff run $(CONFIG)
