# Aarwake: make targets of the designers (see README.md).
#   make bench CORNER=tt VIN=3.6 TEMP=27   every transistor bench at that point, as a table
#   make wake  CORNER=ff VIN=5.0 TEMP=85   the wake-up bench (loads 10 and 200 mA)
#   make loop  VIN=2.7                     phase margin at tt from the switching transient
#   make test                              the whole sign-off (macro and drawn core), then the open items
#   make layout                            draws the core aw_core into build/layout/aw_core.gds
#   make block BLOCK=aw_dt CORNER=ss_hot   one block's benches at one locked corner
#   make seq                               the sequencer's RTL bench
# CORNER is a locked corner (tt ss_cold ss_hot ff_hot ff_cold) or a process (tt ss ff: the locked
# corner of that process, with VIN and TEMP set as given).

SHELL    := /bin/bash
CONFIG   := signoff/aarwake.toml
CORNER   ?= tt
TEMP     ?=
VIN      ?=
IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := build

BENCHES  := vout line step loop wake off iq

.PHONY: all rtl seq bench wake loop test layout model datasheet check-point clean

all: rtl

# ---- the sequencer ------------------------------------------------------------------
# the compiled RTL that the transistor benches run through ngspice's d_cosim (Icarus)
rtl: $(BUILD)/rtl/aw_seq.vvp

$(BUILD)/rtl/aw_seq.vvp: rtl/aw_seq.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

$(BUILD)/rtl/aw_seq_tb.vvp: rtl/aw_seq.sv tb/aw_seq_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# prints each failure and "failures = N"; fails when the bench cannot run
seq: $(BUILD)/rtl/aw_seq_tb.vvp
	@out=$$($(VVP) -n $<) || { echo "$$out"; exit 1; }; echo "$$out"; \
	 grep -q '^failures = ' <<<"$$out" || { echo "seq: no failure count printed" >&2; exit 1; }

# ---- transistor benches through signoff sim ----------------------------------------
# the locked corner that a CORNER argument names, or an error
corner_name = $(strip $(if $(filter tt ss_cold ss_hot ff_hot ff_cold,$(CORNER)),$(CORNER),\
              $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,))))
at_args     = $(if $(VIN),--at vdd=$(VIN)) $(if $(TEMP),--at temp=$(TEMP))

check-point:
	@if [ -z "$(corner_name)" ]; then \
	   echo "error: unknown corner '$(CORNER)': use tt, ss, ff or a locked corner (tt ss_cold ss_hot ff_hot ff_cold)" >&2; exit 2; fi
	@if [ -n "$(VIN)" ] && ! python3 -c "import sys; v=float('$(VIN)'); sys.exit(not 2.7 <= v <= 5.0)" 2>/dev/null; then \
	   echo "error: VIN=$(VIN) is outside 2.7 to 5.0 V (or not a number)" >&2; exit 2; fi
	@if [ -n "$(TEMP)" ] && ! python3 -c "import sys; t=float('$(TEMP)'); sys.exit(not -40 <= t <= 85)" 2>/dev/null; then \
	   echo "error: TEMP=$(TEMP) is outside -40 to 85 C (or not a number)" >&2; exit 2; fi

bench: check-point rtl layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(corner_name) $(at_args) \
	  --out $(BUILD)/bench
	@cat $(BUILD)/bench/spec/table.md

wake: check-point rtl layout
	signoff sim $(CONFIG) wake --corner $(corner_name) $(at_args) --out $(BUILD)/wake
	@cat $(BUILD)/wake/spec/table.md

loop: check-point rtl layout
	signoff sim $(CONFIG) loop --corner $(corner_name) $(at_args) --out $(BUILD)/loop
	@cat $(BUILD)/loop/spec/table.md

# ---- block benches through signoff sim ------------------------------------------------
#   make block BLOCK=aw_dt CORNER=ss_hot   every bench of one block at one locked corner
# BLOCK is a block with benches in benches/blocks/; CORNER is a locked corner's name (read
# from signoff/aarwake.limits.toml). Two runs at a time, one thread each; one nominal run a
# bench (--samples 0: the mismatch rows of dtdrv run with `signoff run` or --samples 30).
.PHONY: block
LOCKED_CORNERS := $(shell python3 -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("signoff/aarwake.limits.toml", "rb"))["corner"]))' 2>/dev/null)
benches_aw_bias  := bias
benches_aw_ea    := ea_ac ea_follow ea_preset ea_offset
benches_aw_comp  := core_r2
benches_aw_core  := core_r2
benches_aw_ss    := ss_threshold
benches_aw_ramp  := ramp ramp_load
benches_aw_pwm   := pwm
benches_aw_dt    := dt dtdrv
benches_aw_drv   := drv_rdson drv_sw drv_leak
benches_aw_ls    := ls
benches_aw_analog := off_blocks
BLOCKS   := aw_bias aw_ea aw_comp aw_core aw_ss aw_ramp aw_pwm aw_dt aw_drv aw_ls aw_analog

block:
	@if [ -z "$(filter $(BLOCKS),$(BLOCK))" ] || [ "$(words $(BLOCK))" != 1 ]; then \
	   echo "error: BLOCK='$(BLOCK)': use one of $(BLOCKS)" >&2; exit 2; fi
	@if [ -z "$(LOCKED_CORNERS)" ] || [ -z "$(filter $(LOCKED_CORNERS),$(CORNER))" ] || [ "$(words $(CORNER))" != 1 ]; then \
	   echo "error: CORNER='$(CORNER)': use a locked corner ($(LOCKED_CORNERS))" >&2; exit 2; fi
	signoff sim $(CONFIG) $(benches_$(BLOCK)) --corner $(CORNER) --samples 0 -j 2 --out $(BUILD)/block/$(BLOCK)_$(CORNER)
	@cat $(BUILD)/block/$(BLOCK)_$(CORNER)/spec/table.md

# ---- the whole sign-off -------------------------------------------------------------
# the macro's configuration, then the drawn core's; the layout is drawn first (signoff
# builds nothing). Fails if either run ends SIGNOFF FAIL or ERROR.
CORE_CONFIG := signoff/aw_core.toml
test: rtl layout
	@set -o pipefail; rc=0; \
	 signoff run $(CONFIG) 2>&1 | tee $(BUILD)/signoff.log || rc=1; \
	 signoff run $(CORE_CONFIG) 2>&1 | tee $(BUILD)/signoff_core.log || rc=1; \
	 echo; echo "== open items (signoff/pending) =="; cat signoff/pending; exit $$rc

# ---- the drawn core: Magic draws aw_core from layout/aw_core.tcl into build/layout/aw_core.gds
layout:
	python3 layout/aw_core.py --gds $(BUILD)/layout/aw_core.gds

# ---- not built yet --------------------------------------------------------------------
model datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf $(BUILD)
