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
# generator. Run it as make -j5 study, which takes about 12 minutes on 8
# cores. It is not part of CI.
EVAL_DIR    := build/sizing/eval
EVALS       := $(CORNERS:%=$(EVAL_DIR)/%.tcl)
LOSS_DEPS   := sizing/loss.tcl sizing/model.tcl sizing/inputs.tcl $(GMID_DEPS)

$(EVALS): $(EVAL_DIR)/%.tcl: $(GMID_DIR)/%.tcl $(GMID_DIR)/tt.tcl $(LOSS_DEPS)
	tclsh sizing/loss.tcl evaluate $* $< $(GMID_DIR)/tt.tcl $@

study: $(EVALS)
	tclsh sizing/loss.tcl choose $(EVALS) -typical $(GMID_DIR)/tt.tcl -sizes design/sizes.tcl
	tclsh sizing/report.tcl doc/sizing $(EVALS)
	tclsh sizing/frontier.tcl design/sizes.tcl doc/sizing/frontier.txt
	tclsh sizing/reference.tcl design/sizes.tcl doc/sizing/reference.txt
