CONFIG := signoff/boophase.toml
CORNER ?= tt
VENV := build/venv
PYTHON_BASE ?= /usr/bin/python3

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test phasor slope mismatch decision signoff

setup: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest
	touch $@

test: setup
	python3 -m pytest -q

# the phasor turn at one corner, with the code sequence of the 100 mV run
phasor: setup
	signoff sim $(CONFIG) phasor --corner $(CORNER)
	cat build/signoff/boophase.sim.phasor/spec/phasor/$(CORNER)_amp_0.1/phasor_states.txt

slope mismatch decision: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)
