# pace_bridge

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all model function sim blocks budget montecarlo layout layout-png test tcltest signoff pending clean

all: model layout function

# chop_ctrl on the kit's cells, and its SPICE subcircuit for the chopped benches
.PHONY: logic
logic: build/logic/chop_ctrl.spice

build/logic/chop_ctrl.v: logic/chop_ctrl.sv logic/chop_ctrl.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c logic/chop_ctrl.tcl

build/logic/chop_ctrl.spice: build/logic/chop_ctrl.v scripts/logic_spice.tcl
	tclsh scripts/logic_spice.tcl build/logic/chop_ctrl.v build/logic/chop_ctrl.spice

# Verilog-A model
model: build/model/pace_bridge.osdi

build/model/pace_bridge.osdi: model/pace_bridge.va
	mkdir -p build/model
	openvaf $< -o $@

# typical-corner run of the whole amplifier
function:
	$(SIGNOFF) sim signoff/pace_bridge.toml function --corner $(CORNER)

# one bench at one corner: make sim BENCH=cmrr CORNER=ss_cold
sim:
	$(SIGNOFF) sim signoff/pace_bridge.toml $(BENCH) --corner $(CORNER)

# every block testbench at one corner
BLOCK_BENCHES := bias_ref_dc bias_ref_start opamp_in_ac opamp_in_tran opamp_in_tail diff_stage_dc diff_stage_loop currents
blocks:
	$(SIGNOFF) sim benches/blocks/blocks.toml $(BLOCK_BENCHES) --corner $(CORNER) --out build/blocks/$(CORNER)

# every block testbench of the chopped version at one corner
CHOP_BLOCK_BENCHES := chopper_ron chop_phase_edges level_up level_down chop_ctrl_tran opamp_in_chop_dc \
	opamp_out_chop_dc opamp_in_chop_ac opamp_in_chop_carried opamp_out_chop_carried trim_dac_steps \
	front_end_chop_gain
.PHONY: chop-blocks
chop-blocks: logic
	$(SIGNOFF) sim benches/blocks/chop_blocks.toml $(CHOP_BLOCK_BENCHES) --corner $(CORNER) --out build/chop_blocks/$(CORNER)

# CMRR and offset at tt with mismatch on one device group at a time
budget:
	@set -e; groups=$$(tclsh scripts/budget.tcl groups); for group in $$groups; do \
		tclsh scripts/budget.tcl prepare $$group; \
		$(SIGNOFF) sim build/budget/$$group/$$group.toml cmrr offset --corner tt -j $(JOBS) --schematic \
			--out build/budget/$$group/run || echo "budget: signoff sim failed for $$group, see its report line"; \
	done
	tclsh scripts/budget.tcl report

# 200-sample CMRR at tt, both common-mode ends
montecarlo:
	$(SIGNOFF) sim signoff/pace_bridge.toml cmrr --corner tt --samples 200 --schematic -j $(JOBS) --out build/montecarlo
	tclsh scripts/montecarlo.tcl build/montecarlo 200

# datasheet records on transistors with the extracted difference stage, then their data files
.PHONY: records plots
RECORDS := benches/records/records.toml
records:
	$(SIGNOFF) sim $(RECORDS) bode noise_spectrum startup_ramp --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/records/corners
	$(SIGNOFF) sim $(RECORDS) cmrr_sweep --corner tt --samples 30 --at vcm=0.7,0.8,0.9,1.0,1.1,1.2,1.3 -j $(JOBS) \
		--out build/records/cmrr_sweep
	tclsh scripts/records.tcl build/records build/records/data

# datasheet lines on the supply, mains and offset, each printing its table
.PHONY: psrr cmrr60 drift offset200
RECORD_CORNERS := tt,ss_cold,ff_hot
psrr:
	$(SIGNOFF) sim $(RECORDS) psrr --corner $(RECORD_CORNERS) --samples 30 -j $(JOBS) --out build/records/psrr
	tclsh scripts/psrr.tcl build/records/psrr build/records/data
	tclsh scripts/plots/plots.tcl build/records/data doc/plots psrr

cmrr60:
	$(SIGNOFF) sim $(RECORDS) cmrr60 --corner $(RECORD_CORNERS) --samples 30 --at vcm=0.7,1.3 -j $(JOBS) \
		--out build/records/cmrr60
	tclsh scripts/cmrr60.tcl build/records/cmrr60 build/records/data

drift:
	$(SIGNOFF) sim $(RECORDS) offset_drift --corner tt --samples 30 --at temp=-40,27,125 -j $(JOBS) \
		--out build/records/drift
	tclsh scripts/drift.tcl build/records/drift build/records/data

# the offset row's bench with 200 samples, beside its own 30
offset200:
	$(SIGNOFF) sim signoff/pace_bridge.toml offset --corner tt --samples 200 -j $(JOBS) --out build/offset200
	tclsh scripts/offset200.tcl build/offset200 build/records/data

# long records of the Verilog-A model, with parameters from block runs (nominal at each
# corner, and the 30 tt mismatch samples), beside the transistors' DC sweeps
.PHONY: model-records
MODEL_RECORDS := build/model_records
model-records: model layout
	$(SIGNOFF) sim signoff/pace_bridge.toml model --corner tt,ss_cold,ff_hot --samples 0 --at vcm=0.7,1.0,1.3 -j $(JOBS) \
		--out $(MODEL_RECORDS)/nominal
	$(SIGNOFF) sim signoff/pace_bridge.toml gain --corner tt,ss_cold,ff_hot --samples 0 --at vcm=1.0 -j $(JOBS) \
		--out $(MODEL_RECORDS)/gain
	$(SIGNOFF) sim signoff/pace_bridge.toml model --corner tt --samples 30 --at vcm=0.7,1.0,1.3 -j $(JOBS) \
		--out $(MODEL_RECORDS)/samples
	tclsh scripts/model_records.tcl linearity $(MODEL_RECORDS) build/records/data
	tclsh scripts/model_records.tcl common_mode $(MODEL_RECORDS) build/records/data
	tclsh scripts/model_records.tcl frequency $(MODEL_RECORDS) build/records/data
	tclsh scripts/model_records.tcl compare $(MODEL_RECORDS) build/records/data

# datasheet lines for an integrator, each at every corner and printed as a table
.PHONY: lfnoise shutdown inbias recovery step
LEAKAGE := benches/records/leakage.toml

# 0.1 to 10 Hz input noise, integrated from .noise
lfnoise:
	$(SIGNOFF) sim $(RECORDS) lfnoise --corner $(RECORD_CORNERS) -j $(JOBS) --out build/records/lfnoise
	tclsh scripts/lfnoise.tcl build/records/lfnoise

# supply current with en low, from a transient without rshunt
shutdown:
	$(SIGNOFF) sim $(LEAKAGE) shutdown --corner $(RECORD_CORNERS) -j $(JOBS) --out build/records/shutdown
	tclsh scripts/leakage.tcl shutdown build/records/shutdown

# input bias current and input capacitance, without rshunt
inbias:
	$(SIGNOFF) sim $(LEAKAGE) inbias --corner $(RECORD_CORNERS) -j $(JOBS) --out build/records/inbias
	tclsh scripts/leakage.tcl inbias build/records/inbias

# recovery from +-30 mV to +5 mV, with its picture at tt
recovery:
	$(SIGNOFF) sim $(RECORDS) recovery --corner $(RECORD_CORNERS) -j $(JOBS) --out build/records/recovery
	tclsh scripts/settling.tcl recovery build/records/recovery build/records/data
	tclsh scripts/plots/plots.tcl build/records/data doc/plots recovery

# slew rate and settling of a -10 mV to +10 mV step and back
step:
	$(SIGNOFF) sim $(RECORDS) step --corner $(RECORD_CORNERS) -j $(JOBS) --out build/records/step
	tclsh scripts/settling.tcl step build/records/step

# datasheet pictures from build/records/data, beside the layout pictures that make layout-png draws
plots:
	tclsh scripts/plots/plots.tcl build/records/data doc/plots

# records of the chopped version at tt, each printed by its run
.PHONY: noise-chop trim-chop ripple-chop cmrr-chop drift-chop
CHOP := signoff/pace_bridge_chop.toml

# input noise in each parked phase, each chopped device's flicker fitted out
noise-chop: layout-bias_ref logic
	$(SIGNOFF) sim benches/records/chop.toml noise_chop --corner tt -j $(JOBS) --out build/records/noise_chop

# trim codes and the trimmed offsets of the first three mismatch samples
trim-chop: logic
	$(SIGNOFF) sim benches/records/chop_trim.toml trim_search --corner tt --samples 3 -j 2 --out build/records/trim_chop

# ripple of samples 1 and 2 with the codes that trim-chop finds for sample 1 (trim_f +4, trim_d -2),
# since signoff runs two samples or more
ripple-chop: layout-bias_ref logic
	$(SIGNOFF) sim $(CHOP) function_chop --corner tt --samples 2 --at vcm=1.0 --at tf2=1 --at td1=1 --at td4=1 -j 2 \
		--out build/records/ripple_chop

# chopped CMRR from the shift of the output's mean between the common-mode ends
cmrr-chop: layout-bias_ref logic
	$(SIGNOFF) sim $(CHOP) function_chop --corner tt --at vcm=0.7,1.3 -j 2 --out build/records/cmrr_chop
	tclsh scripts/chop_records.tcl cmrr build/records/cmrr_chop/spec/function_chop

# chopped offset drift at vcm 1.0 V from -40, 27 and 125 C
drift-chop: layout-bias_ref logic
	$(SIGNOFF) sim $(CHOP) function_chop --corner tt --at vcm=1.0 --at temp=-40,27,125 -j 3 --out build/records/drift_chop
	tclsh scripts/chop_records.tcl drift build/records/drift_chop/spec/function_chop

# input noise by device group at each corner, from the schematic, because the
# extraction renumbers the devices that the groups are matched by
.PHONY: noise-groups
noise-groups:
	$(SIGNOFF) sim signoff/pace_bridge.toml noise --corner tt,ss_cold,ff_hot --schematic -j $(JOBS) --out build/noise_groups

# difference stages' resistor arrays, written again by their generator, which must leave both files as committed
.PHONY: diff-array
diff-array:
	tclsh circuits/diff_array.tcl
	git diff --exit-code circuits/diff_stage.spice circuits/diff_stage_chop.spice

# drawn leaves, each then given EXTBlock over its resistors, which Magic leaves out
LEAVES := bias_ref front_end diff_stage
layout: $(addprefix layout-,$(LEAVES)) layout-pace_bridge

layout-%:
	mkdir -p build/gds
	rm -f build/gds/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	test -s build/gds/$*.gds
	$(PYTHON_EXE) layout/extblock.py build/gds/$*.gds

# top level and its LEF, drawn after the leaves so that a changed leaf reaches it
layout-pace_bridge: $(addprefix layout-,$(LEAVES))
	mkdir -p build/gds build/lef
	rm -f build/gds/pace_bridge.gds build/lef/pace_bridge.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pace_bridge.tcl </dev/null
	test -s build/gds/pace_bridge.gds
	test -s build/lef/pace_bridge.lef
	$(PYTHON_EXE) layout/extblock.py build/gds/pace_bridge.gds

# pictures of the drawn blocks for the documents
layout-png: layout
	@set -e; for block in $(LEAVES) pace_bridge; do \
		$(PYTHON_EXE) layout/picture.py build/gds/$$block.gds doc/$${block}_layout.png; \
	done

# capacitance that the top level's wires add between the leaves, for the
# stability bench, from flat extractions of the whole and of each leaf
.PHONY: wire-loads
wire-loads: layout
	rm -rf build/wire_loads
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wire_loads.tcl </dev/null
	tclsh scripts/wire_loads.tcl build/wire_loads build/wire_loads/wire_loads.spice

test: model logic diff-array tcltest layout wire-loads signoff pending

tcltest:
	tclsh tests/all.tcl

# Run the configurations and the block testbenches side by side, because the
# whole amplifier's run leaves cores idle while its faults run, then print each
# log in turn.
signoff:
	@mkdir -p build/logs
	@echo "signoff: running $(CONFIGS) and make blocks side by side, logs in build/logs"
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); rm -f build/logs/$$name.rc; \
		( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; \
	rm -f build/logs/blocks.rc; \
	( $(MAKE) --no-print-directory blocks CORNER=tt > build/logs/blocks.log 2>&1; echo $$? > build/logs/blocks.rc ) & \
	wait
	@status=0; for name in $(notdir $(basename $(CONFIGS))) blocks; do \
		echo "== $$name"; cat build/logs/$$name.log; \
		if [ "$$(cat build/logs/$$name.rc 2>/dev/null)" != 0 ]; then echo "signoff: $$name failed"; status=1; fi; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
