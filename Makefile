CORNER ?= tt
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CHANNEL := signoff/channel.toml
CORE := signoff/core.toml
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
EXTRACTED := $(patsubst layout/%.tcl,build/pex/%.spice,$(wildcard layout/*.tcl))

include rtl/Makefile.inc

.PHONY: all sim wake mc blocks comparator crossings crossings-channel cosim-check flow pytest test layout extracted pictures curves pex model model-linearity model-efficiency model-wake datasheet clean

all: cosim

# whole channel, train bench
sim: cosim extracted
	$(SIGNOFF) sim $(CHANNEL) train --corner $(CORNER)

# power-down release to the end of calibration, with the logic co-simulated
wake: cosim extracted
	$(SIGNOFF) sim $(CHANNEL) wake --corner $(CORNER)

# fixed-seed mismatch of the calibrated offset
mc: cosim extracted
	$(SIGNOFF) sim $(CHANNEL) mc --corner $(CORNER) --samples 16

# each block's own bench at the three corners, and at the crossings of the ranges
BLOCKS := signoff/local/blocks.toml
BLOCK_BENCHES := csa buffer buffer_pulses hold hold_linear shaper comparator gm startup
CROSSINGS := ss_hot,ff_low_supply,ss_rc_low,ff_rc_high

blocks:
	$(SIGNOFF) sim $(BLOCKS) $(BLOCK_BENCHES) --corner tt,ss,ff --out build/signoff/blocks

comparator:
	$(SIGNOFF) sim $(BLOCKS) comparator --corner tt,ss,ff --at temp=0,27,85 --out build/signoff/comparator

crossings:
	$(SIGNOFF) sim $(BLOCKS) $(BLOCK_BENCHES) --corner ss,$(CROSSINGS) --out build/signoff/crossings

# the channel's pulse and mc benches where passives cross the transistors' corner
crossings-channel: cosim extracted
	$(SIGNOFF) sim signoff/local/channel_crossings.toml pulse --corner ss_rc_low,ff_rc_high --out build/signoff/crossings_channel
	$(SIGNOFF) sim signoff/local/channel_crossings.toml mc --corner ss_rc_low,ff_rc_high --samples 8 --out build/signoff/crossings_channel_mc

cosim-check: cosim
	ngspice -b benches/blocks/ctrl_cosim.sp | grep -E "^(t_done_us|trim_final|cosim_ok) "

# the logic through the stock OpenROAD flow, routed, in build/flow
flow:
	$(PYTHON) flow/run.py

pytest:
	$(PYTHON) -m pytest -q tests

test: cosim extracted pytest
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# drawn cells: each layout script writes its GDS into build/layout
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common/procs.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/$*.log 2>&1
	test -f $@ || { tail -20 build/layout/$*.log; exit 1; }

# a picture of each drawn cell, for doc/; the wide buffer gets more pixels
pictures: $(patsubst build/layout/%.gds,doc/%.png,$(LAYOUTS))

doc/%.png: build/layout/%.gds
	$(PYTHON) scripts/plot_layout.py $< $@ $(if $(filter ec_blh_buffer,$*),--width 1400)

# Magic's extraction and netgen's match of each drawn cell, with parallel fingers merged for
# the channel's benches
extracted: $(EXTRACTED)

build/pex/%.spice: build/layout/%.gds scripts/merge_fingers.py
	$(SIGNOFF) extract $(CORE) $*
	mkdir -p build/pex
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# the drawn core extracted, then the channel's pulse bench on it
pex: extracted cosim
	$(SIGNOFF) sim $(CHANNEL) pulse --corner $(CORNER) -j 2

# the behavioural model fitted at one corner (the model bench), its parameters kept for the records
MODEL_RUN = build/signoff/model_$(CORNER)

model: cosim extracted
	$(SIGNOFF) sim $(CHANNEL) model --corner $(CORNER) --out $(MODEL_RUN) -j 1
	mkdir -p build/model
	cp $(MODEL_RUN)/spec/model/$(CORNER)/model.json build/model/$(CORNER).json

# records on the model alone, from the parameters that make model fitted at CORNER
model-linearity model-efficiency model-wake:
	$(PYTHON) -m model.records $(@:model-%=%) --corner $(CORNER)

# the datasheet's curves, from the waveforms of the last whole run
curves:
	$(PYTHON) scripts/plot_curves.py build/signoff/channel/spec doc

# every figure of the last whole run (make test, or signoff run on each configuration)
datasheet:
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build
