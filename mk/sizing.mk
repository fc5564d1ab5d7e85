# ------------------------------------------------------------------------
# sizing.mk   Make rules for the gm/ID tables of the sizing study
# ------------------------------------------------------------------------

SIZING_LIMITS := signoff/buck.limits.toml
CORNERS       := $(shell tclsh sizing/corners.tcl names $(SIZING_LIMITS))
ifneq ($(.SHELLSTATUS),0)
$(error the corners of $(SIZING_LIMITS) could not be read)
endif
ifeq ($(CORNERS),)
$(error $(SIZING_LIMITS) names no corner)
endif

GMID_DIR    := build/sizing/gmid
GMID_TABLES := $(CORNERS:%=$(GMID_DIR)/%.tcl)
GMID_DEPS   := sizing/gmid.tcl sizing/corners.tcl sizing/table.tcl $(SIZING_LIMITS)

.PHONY: gmid
gmid: $(GMID_TABLES)

$(GMID_TABLES): $(GMID_DIR)/%.tcl: $(GMID_DEPS)
	tclsh sizing/gmid.tcl $* $@ $(SIZING_LIMITS)

# ------------------------------------------------------------------------
# Loss sizing and the transient runs of M1
# ------------------------------------------------------------------------

# make study rewrites design/sizes.tcl, which is committed with its
# generator. Run it as make -j5 study. The row-by-row choice takes about
# 11 minutes and the attempts about 6, at 3 stage runs at a time. It is
# not part of CI.
EVAL_DIR    := build/sizing/eval
EVALS       := $(CORNERS:%=$(EVAL_DIR)/%.tcl)
LOSS_DEPS   := sizing/loss.tcl sizing/model.tcl sizing/inputs.tcl $(GMID_DEPS)

# The least off pulse of the drawn chain at each corner comes from the
# chain bench, through make characterise.
PULSES      := doc/cells/pulses.tcl

$(EVALS): $(EVAL_DIR)/%.tcl: $(GMID_DIR)/%.tcl $(GMID_DIR)/tt.tcl $(LOSS_DEPS) $(PULSES)
	tclsh sizing/loss.tcl evaluate $* $< $(GMID_DIR)/tt.tcl $@ -chain $(PULSES)

study: $(EVALS)
	tclsh sizing/loss.tcl choose $(EVALS) -typical $(GMID_DIR)/tt.tcl -sizes design/sizes.tcl \
	    -report doc/sizing/rows.txt -runs build/sizing/rows
	tclsh sizing/report.tcl doc/sizing $(EVALS)
	tclsh sizing/frontier.tcl design/sizes.tcl doc/sizing/frontier.txt build/sizing/frontier
	tclsh sizing/reference.tcl design/sizes.tcl doc/sizing/reference.txt

# ------------------------------------------------------------------------
# Characterisation of the cells
# ------------------------------------------------------------------------

# The cells on the schematic at every corner, through signoff sim. The
# tables go to doc/cells and the chain's least pulses to the study.
CHAR_DIR := build/characterise

.PHONY: characterise
characterise: netlist gmid
	@mkdir -p $(CHAR_DIR)
	signoff sim $(CONFIG) caps --schematic > $(CHAR_DIR)/caps.txt
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) chain --schematic --corner $$corner || exit 1; \
	done > $(CHAR_DIR)/chain.txt
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) ref --schematic --corner $$corner || exit 1; \
	done > $(CHAR_DIR)/ref.txt
	tclsh benches/lib/datasheet.tcl $(CHAR_DIR) doc/cells

# ------------------------------------------------------------------------
# Stored state and tables of the stage bench
# ------------------------------------------------------------------------

# make state rewrites benches/stage_state.inc, which is committed with its
# generator: two settle rounds of 120 ns and eight start rounds of the
# bench, about 11 minutes on 8 cores. make converter-state rewrites the
# stored states of the converter and open-loop benches, which hold every
# node of the PWM generator and the driver path, so settle rounds alone
# serve: about 25 minutes on 8 cores, from the times of its single rounds.
# Neither is part of CI.
STATE_DIR := build/state

.PHONY: state converter-state pwm-state stage-tables converter-tables
state: netlist
	tclsh benches/lib/state.tcl $(CONFIG) benches/stage_state.inc $(STATE_DIR)/stage \
	    -mode settle -rounds 2 -jobs 8
	tclsh benches/lib/state.tcl $(CONFIG) benches/stage_state.inc $(STATE_DIR)/stage \
	    -mode start -rounds 8 -jobs 8

converter-state: netlist
	tclsh benches/lib/state.tcl $(CONFIG) benches/converter_state.inc $(STATE_DIR)/converter \
	    -bench converter -mode settle -rounds 2 -jobs 8
	tclsh benches/lib/state.tcl $(CONFIG) benches/openloop_state.inc $(STATE_DIR)/openloop \
	    -bench openloop -mode settle -rounds 2 -stop 60n -jobs 8

# make pwm-state rewrites the stored states of the PWM bench at every
# corner and of the 10 kohm source bench at tt, which hold every node of
# the generator and its taper-chain load, and the start includes, whose
# levels come from the PWM bench's state at tt. The node lists are
# written first, so that the runs probe the circuit as it is built.
# About 6 minutes at 3 runs at a time, and not part of CI.
pwm-state: netlist
	tclsh benches/lib/pwm_state.tcl
	tclsh benches/lib/state.tcl $(CONFIG) benches/pwm_state.inc $(STATE_DIR)/pwm \
	    -bench pwm -mode settle -rounds 2 -stop 120n -jobs 3
	tclsh benches/lib/pwm_state.tcl
	tclsh benches/lib/state.tcl $(CONFIG) benches/pwm_source_state.inc $(STATE_DIR)/pwm_source \
	    -bench pwm_source -mode settle -rounds 2 -stop 150n -jobs 1

# Tables of doc/stage.rst from the stage runs of the last signoff run
stage-tables:
	test -d build/signoff/buck/spec/stage
	tclsh benches/lib/stage_sheet.tcl build/signoff/buck doc/stage

# Tables of doc/converter.rst from the converter, open-loop and recovery
# runs of the last signoff run
converter-tables:
	tclsh benches/lib/converter_sheet.tcl build/signoff/buck doc/converter
