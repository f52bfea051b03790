CONFIG := signoff/boophase.toml
CORNER ?= tt
VENV := build/venv
PYTHON_BASE ?= /usr/bin/python3

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test layout phasor slope mismatch offsets decision range crossings mismatch-extracted signoff

setup: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest klayout
	touch $@

test: setup
	python3 -m pytest -q

# the drawn core and its blocks, build/layout/*.gds
layout: setup
	python3 layout/core.py

# the phasor turn at one corner, with the code sequence of the 100 mV run
phasor: setup layout
	signoff sim $(CONFIG) phasor --corner $(CORNER)
	cat build/signoff/boophase.sim.phasor/spec/phasor/$(CORNER)_amp_0.1/phasor_states.txt

slope mismatch offsets decision: setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the ends of the input range at the slow and fast corners, outside CI
range: setup layout
	signoff sim $(CONFIG) phasor --corner ss_hot,ss_cold,ff_cold --at amp=0.03,0.6 --out build/range

# the crossings of the ranges that the locked corners leave out, outside CI
CROSSINGS := ss_cold_typ,ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high
crossings: setup
	signoff sim benches/crossings.toml headroom --out build/crossings_headroom
	signoff sim benches/crossings.toml phasor decision --corner $(CROSSINGS) --out build/crossings

# the mismatch samples on the extracted core, outside CI
mismatch-extracted: setup layout
	signoff sim benches/extracted.toml mismatch --out build/mismatch_extracted

signoff: setup layout
	signoff run $(CONFIG)
