# fundq-slice

PYTHON ?= python3
CORNER ?= tt
SEED ?= 3

.PHONY: all setup lane blocks delay offset logic reset train budget channel test signoff \
	sim-lane sim-blocks sim-delay cases clean eyes crossed logic-sweep trim-sweep params wires2x \
	converge segcheck zq-seeds

all: test

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

lane: setup
	$(PYTHON) -m fundq.bench lane --corner $(CORNER)

blocks: setup
	$(PYTHON) -m fundq.bench blocks --corner $(CORNER)

delay: setup
	$(PYTHON) -m fundq.delay --corner $(CORNER)

offset: setup
	$(PYTHON) -m fundq.offset --corner $(CORNER)

trim-sweep: setup
	$(PYTHON) -m fundq.offset --sweep --corner $(CORNER)

logic: setup
	$(PYTHON) -m fundq.model logic

reset: setup
	$(PYTHON) -m fundq.reset

train: setup
	$(PYTHON) -m fundq.model train --seed $(SEED)

logic-sweep: setup
	$(PYTHON) -m fundq.model logic --all-corners

params: setup
	$(PYTHON) -m fundq.characterise --corner $(CORNER) --out model/params/$(CORNER).txt

budget: setup
	$(PYTHON) -m fundq.budget --corner $(CORNER)

channel: setup
	$(PYTHON) -m fundq.channel --corner $(CORNER)

crossed: setup
	$(PYTHON) -m fundq.crossed

wires2x: setup
	$(PYTHON) -m fundq.wires2x $(WIRES2X)

converge: setup
	$(PYTHON) -m fundq.converge --corner $(CORNER)

segcheck: setup
	$(PYTHON) -m fundq.segcheck --corner $(CORNER)

zq-seeds: setup
	$(PYTHON) -m fundq.zqseeds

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

sim-delay:
	signoff sim signoff/fundq.toml delay --corner $(CORNER)

clean:
	rm -rf build

eyes:
	$(PYTHON) -m fundq.plots build/runs/lane.$(CORNER) --out doc/eye_$(CORNER).png --corner $(CORNER)
