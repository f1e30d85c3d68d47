# pace_bridge

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all function sim blocks test tcltest signoff pending clean

all: function

# typical-corner run of the whole amplifier
function:
	$(SIGNOFF) sim signoff/pace_bridge.toml function --corner $(CORNER)

# one bench at one corner: make sim BENCH=cmrr CORNER=ss_cold
sim:
	$(SIGNOFF) sim signoff/pace_bridge.toml $(BENCH) --corner $(CORNER)

# every block testbench at one corner
BLOCK_BENCHES := bias_ref_dc bias_ref_start opamp_in_ac opamp_in_tran diff_stage_dc diff_stage_loop
blocks:
	@set -e; for bench in $(BLOCK_BENCHES); do \
		$(SIGNOFF) sim benches/blocks/blocks.toml $$bench --corner $(CORNER); \
	done

test: tcltest signoff pending

tcltest:
	tclsh tests/all.tcl

signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
