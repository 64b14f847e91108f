# fundq-slice

PYTHON ?= python3
CORNER ?= tt
SEED ?= 3

.PHONY: all setup lane blocks delay offset logic reset train budget channel test signoff \
	sim-lane sim-blocks sim-delay cases clean eyes crossed logic-sweep trim-sweep params wires2x \
	converge segcheck zq-seeds blocks-seeds strobe-seeds leg-iv delay-plot bathtub touchstone flow flow-bit flow-image training-plot datasheet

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

SEEDS_CORNER ?= ss
WIRESCALE ?= 1
blocks-seeds: setup
	$(PYTHON) -m fundq.blockseeds --corner $(SEEDS_CORNER) --wirescale $(WIRESCALE)

# strobe path over the offset bench's seeds, one target a run
# Each recipe records the run's exit status in its file and always succeeds, so a
# crashed run reaches the table as a failed draw instead of stopping make.
JOB ?=
OFFSET_SEEDS := $(shell $(PYTHON) -c 'from fundq.offset import SEEDS; print(*SEEDS)' 2>/dev/null)
STROBE_TAG = $(SEEDS_CORNER)$(if $(filter-out 1,$(WIRESCALE)),_w$(WIRESCALE))
STROBE_DIR = build/strobe_seeds/$(STROBE_TAG)
STROBE_RUNS = $(foreach kind,delay strobe,$(foreach seed,$(OFFSET_SEEDS),$(STROBE_DIR)/$(kind)_seed$(seed).txt))

strobe-seeds: $(STROBE_RUNS) | setup
	$(PYTHON) -m fundq.strobeseeds table --corner $(SEEDS_CORNER) --wirescale $(WIRESCALE) \
		--runs $(STROBE_DIR) --out doc/strobe_seeds_$(STROBE_TAG).md

$(STROBE_DIR)/%.txt: | setup
	@mkdir -p $(@D)
	FUNDQ_WIRESCALE=$(WIRESCALE) $(JOB) $(PYTHON) -m fundq.strobeseeds run $(firstword $(subst _seed, ,$*)) \
		--seed $(lastword $(subst _seed, ,$*)) --corner $(SEEDS_CORNER) --dir $(STROBE_DIR)/$* \
		> $@.part 2> $(STROBE_DIR)/$*.log; echo "exit_status = $$?" >> $@.part; mv $@.part $@

leg-iv: setup
	$(PYTHON) -m fundq.legiv --corner tt --code-pd 24 --code-pu 22 --out doc/leg_iv.png

delay-plot: setup
	$(PYTHON) -m fundq.delayplot $(or $(DELAY_RUN),build/runs/delay.tt) --out doc/delay_codes.png

bathtub: setup
	$(PYTHON) -m fundq.bathtub model/params/tt.txt model/params/ss.txt --code-pd 24 50 --code-pu 22 56 \
		--vref-code 32 32 --delay-code 105 43 --tap 1 --out doc/bathtub.png

touchstone: setup
	$(PYTHON) -m fundq.touchstone --corner tt --out doc/channel

training-plot: setup
	$(PYTHON) -m fundq.trainplot --params model/params/tt.txt --out doc/training.png

datasheet: setup
	$(PYTHON) -m fundq.datasheet

cases:
	$(PYTHON) -m fundq.cases

flow: setup
	$(PYTHON) -m fundq.flow

flow-bit: setup
	$(PYTHON) -m fundq.flow --bit

flow-image: setup
	$(PYTHON) flow/layout_image.py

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
