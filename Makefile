# Aarwake: make targets of the designers (see README.md).
#   make bench CORNER=tt VIN=3.6 TEMP=27   every transistor bench at that point, as a table
#   make wake  CORNER=ff VIN=5.0 TEMP=85   the wake-up bench (loads 10 and 200 mA)
#   make loop  VIN=2.7                     phase margin at tt from the switching transient
#   make test                              the whole sign-off, then the open items
#   make seq                               the sequencer's RTL bench
# CORNER is a locked corner (tt ss_cold ss_hot ff_hot) or a process (tt ss ff: the locked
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
corner_name = $(strip $(if $(filter tt ss_cold ss_hot ff_hot,$(CORNER)),$(CORNER),\
              $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,))))
at_args     = $(if $(VIN),--at vdd=$(VIN)) $(if $(TEMP),--at temp=$(TEMP))

check-point:
	@if [ -z "$(corner_name)" ]; then \
	   echo "error: unknown corner '$(CORNER)': use tt, ss, ff or a locked corner (tt ss_cold ss_hot ff_hot)" >&2; exit 2; fi
	@if [ -n "$(VIN)" ] && ! python3 -c "import sys; v=float('$(VIN)'); sys.exit(not 2.7 <= v <= 5.0)" 2>/dev/null; then \
	   echo "error: VIN=$(VIN) is outside 2.7 to 5.0 V (or not a number)" >&2; exit 2; fi
	@if [ -n "$(TEMP)" ] && ! python3 -c "import sys; t=float('$(TEMP)'); sys.exit(not -40 <= t <= 85)" 2>/dev/null; then \
	   echo "error: TEMP=$(TEMP) is outside -40 to 85 C (or not a number)" >&2; exit 2; fi

bench: check-point rtl
	signoff sim $(CONFIG) $(BENCHES) --corner $(corner_name) $(at_args) \
	  --out $(BUILD)/bench
	@cat $(BUILD)/bench/spec/table.md

wake: check-point rtl
	signoff sim $(CONFIG) wake --corner $(corner_name) $(at_args) --out $(BUILD)/wake
	@cat $(BUILD)/wake/spec/table.md

loop: check-point rtl
	signoff sim $(CONFIG) loop --corner $(corner_name) $(at_args) --out $(BUILD)/loop
	@cat $(BUILD)/loop/spec/table.md

# ---- the whole sign-off -------------------------------------------------------------
test: rtl
	@set -o pipefail; signoff run $(CONFIG) 2>&1 | tee $(BUILD)/signoff.log; rc=$$?; \
	 echo; echo "== open items (signoff/pending) =="; cat signoff/pending; exit $$rc

# ---- not built yet --------------------------------------------------------------------
layout model datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf $(BUILD)
