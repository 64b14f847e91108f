# fundq-slice

PYTHON ?= python3
CORNER ?= tt
SEED ?= 3

.PHONY: all setup lane blocks budget channel test signoff sim-lane sim-blocks cases clean delay-sweep eyes

all: test

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

lane: setup
	$(PYTHON) -m fundq.bench lane --corner $(CORNER)

blocks: setup
	$(PYTHON) -m fundq.bench blocks --corner $(CORNER)

budget: setup
	$(PYTHON) -m fundq.budget --corner $(CORNER)

channel: setup
	$(PYTHON) -m fundq.channel --corner $(CORNER)

cases:
	$(PYTHON) -m fundq.cases

test: setup
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run signoff/fundq.toml

sim-lane:
	signoff sim signoff/fundq.toml lane --corner $(CORNER)

sim-blocks:
	signoff sim signoff/fundq.toml blocks --corner $(CORNER)

clean:
	rm -rf build

delay-sweep:
	$(PYTHON) -m fundq.spice benches/delay_line.sp --corner $(CORNER)

eyes:
	$(PYTHON) -m fundq.plots build/runs/lane.$(CORNER)/counted --out doc/eye_$(CORNER).png --corner $(CORNER)
