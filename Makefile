CORNER ?= tt
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CHANNEL := signoff/channel.toml

include rtl/Makefile.inc

.PHONY: all sim wake mc blocks comparator crossings cosim-check pytest test layout pex model datasheet clean

all: cosim

# whole channel, train bench
sim: cosim
	$(SIGNOFF) sim $(CHANNEL) train --corner $(CORNER)

# power-down release to the end of calibration, with the logic co-simulated
wake: cosim
	$(SIGNOFF) sim $(CHANNEL) wake --corner $(CORNER)

# fixed-seed mismatch of the calibrated offset
mc: cosim
	$(SIGNOFF) sim $(CHANNEL) mc --corner $(CORNER) --samples 16

# each block's own bench at the three corners, and at the crossings of the ranges
BLOCKS := signoff/local/blocks.toml
BLOCK_BENCHES := buffer buffer_pulses shaper comparator
CROSSINGS := ss_hot,ff_low_supply,ss_rc_low,ff_rc_high

blocks:
	$(SIGNOFF) sim $(BLOCKS) $(BLOCK_BENCHES) --corner tt,ss,ff --out build/signoff/blocks

comparator:
	$(SIGNOFF) sim $(BLOCKS) comparator --corner tt,ss,ff --at temp=0,27,85 --out build/signoff/comparator

crossings:
	$(SIGNOFF) sim $(BLOCKS) $(BLOCK_BENCHES) --corner ss,$(CROSSINGS) --out build/signoff/crossings

cosim-check: cosim
	ngspice -b benches/blocks/ctrl_cosim.sp | grep -E "^(t_done_us|trim_final|cosim_ok) "

pytest:
	$(PYTHON) -m pytest -q tests

test: cosim pytest
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

layout pex model datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
