# Wintab build, sign-off and tests

PYTHON ?= python3
export PDK := ihp-sg13g2

.PHONY: all views gmid branches floorplan signoff test clean

all: views

views:
	$(PYTHON) -m wintab.build --out build

gmid:
	$(PYTHON) tools/gmid_sweep.py

branches:
	$(PYTHON) -m wintab.blocks.biquad

floorplan: views
	$(PYTHON) -m wintab.views.picture build/gds/biquad.gds doc/section_floorplan.png --require-instances

signoff: views
	signoff run signoff/primitives.toml
	signoff run signoff/biquad.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build spec
