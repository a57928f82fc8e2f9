# Aarwake: make targets of the designers (see README.md).
#   make bench CORNER=tt VIN=3.6 TEMP=27   every transistor bench at that point, as a table
#   make wake  CORNER=ff VIN=5.0 TEMP=85   the wake-up bench (loads 10 and 200 mA)
#   make loop  VIN=2.7                     phase margin at tt from the switching transient
#   make test                              the whole sign-off (macro and drawn core), then the open items
#   make layout                            draws the core aw_core into build/layout/aw_core.gds
#   make block BLOCK=aw_dt CORNER=ss_hot   one block's benches at one locked corner
#   make seq                               the sequencer's bench and reset test, RTL and gates
#   make flow                              the sequencer through ORFS on sky130hd, then STA, DRC, LVS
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

BENCHES  := vout line step loop wake off iq eff runtoggle rewake model

.PHONY: all rtl seq flow bench wake loop test layout model datasheet check-point clean

all: rtl

# ---- the sequencer ------------------------------------------------------------------
# the compiled RTL that the transistor benches run through ngspice's d_cosim (Icarus)
rtl: $(BUILD)/rtl/aw_seq.vvp

$(BUILD)/rtl/aw_seq.vvp: rtl/aw_seq.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

# ---- the sequencer: bench and flow ----------------------------------------------------
# seq: the bench and the reset test on the RTL and on the flow's synthesised gates, into
# build/seq; prints each failure and "failures = N"; fails when a step cannot run
seq:
	python3 tb/seq.py --out $(BUILD)/seq

# flow: ORFS on sky130hd into build/flow (emptied first), then STA, DRC and LVS
flow:
	python3 flow/flow.py --out $(BUILD)/flow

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
benches_aw_ss    := ss_threshold ss_loop
benches_aw_ramp  := ramp ramp_load
benches_aw_pwm   := pwm
benches_aw_dt    := dt dtdrv
benches_aw_drv   := drv_rdson drv_sw drv_leak
benches_aw_ls    := ls
benches_aw_analog := off_blocks
# ss_loop cuts a loop inside aw_ss, which only the schematic keeps as a subcircuit
flags_aw_ss      := --schematic
BLOCKS   := aw_bias aw_ea aw_comp aw_core aw_ss aw_ramp aw_pwm aw_dt aw_drv aw_ls aw_analog
# ---- protections (design review R9 to R11, D1) ----
benches_aw_prot  := prot
BLOCKS   += aw_prot
benches_aw_pre   := pre_loop pre_servo
BLOCKS   += aw_pre

block:
	@if [ -z "$(filter $(BLOCKS),$(BLOCK))" ] || [ "$(words $(BLOCK))" != 1 ]; then \
	   echo "error: BLOCK='$(BLOCK)': use one of $(BLOCKS)" >&2; exit 2; fi
	@if [ -z "$(LOCKED_CORNERS)" ] || [ -z "$(filter $(LOCKED_CORNERS),$(CORNER))" ] || [ "$(words $(CORNER))" != 1 ]; then \
	   echo "error: CORNER='$(CORNER)': use a locked corner ($(LOCKED_CORNERS))" >&2; exit 2; fi
	signoff sim $(CONFIG) $(benches_$(BLOCK)) --corner $(CORNER) --samples 0 -j 2 $(flags_$(BLOCK)) --out $(BUILD)/block/$(BLOCK)_$(CORNER)
	@cat $(BUILD)/block/$(BLOCK)_$(CORNER)/spec/table.md

# ---- the whole sign-off -------------------------------------------------------------
# the macro's configuration, then the drawn core's; the layout is drawn first (signoff
# builds nothing). Fails if either run ends SIGNOFF FAIL or ERROR.
CORE_CONFIG := signoff/aw_core.toml
test: measure rtl layout
	@set -o pipefail; rc=0; \
	 signoff run $(CONFIG) 2>&1 | tee $(BUILD)/signoff.log || rc=1; \
	 signoff run $(CORE_CONFIG) 2>&1 | tee $(BUILD)/signoff_core.log || rc=1; \
	 echo; echo "== open items (signoff/pending) =="; cat signoff/pending; exit $$rc

# ---- the measurement code's own tests (tests/, known-answer waveforms of tests/cases/)
.PHONY: measure
measure:
	python3 -m pytest -q tests

# ---- the drawn core: Magic draws aw_core from layout/aw_core.tcl into build/layout/aw_core.gds
layout:
	python3 layout/aw_core.py --gds $(BUILD)/layout/aw_core.gds

# ---- the real-number model: parameters from block decks at the corner, the model, and the
# transistor wake-up beside it (benches/model/run.py through signoff)
model: check-point rtl layout
	signoff sim $(CONFIG) model --corner $(corner_name) $(at_args) --out $(BUILD)/model
	@cat $(BUILD)/model/spec/table.md

# ---- datasheet: doc/datasheet.md and its plots from the last sign-off run, or RUN=build/bench
RUN ?= build/signoff/aarwake
datasheet:
	python3 doc/datasheet.py --run $(RUN)

clean:
	rm -rf $(BUILD)
