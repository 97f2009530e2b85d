# ---------------------------------------------------------------------------
# Makefile  build, main run and checks of the LUMPA converter
# ---------------------------------------------------------------------------
BUILD   := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := $(BUILD)/rtl/lumpa_cosim.vvp

.PHONY: all deps rtl sim test check clean

all: rtl extracted

# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------
# Debian packages for what is missing; ngspice, Icarus, signoff and the PDK
# come with the machine image.
deps:
	@sh scripts/deps.sh

# ---------------------------------------------------------------------------
# Correction logic for co-simulation
# ---------------------------------------------------------------------------
rtl: $(COSIM)

$(COSIM): benches/lumpa_cosim.sv rtl/lumpa_correct.sv | deps
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------------------
# Main run: typical 10 MS/s staircase
# ---------------------------------------------------------------------------
# The run takes about 20 minutes; the simulated time of the staircase and
# the step of the model's block runs beside it are printed every 30 s.
SIM_OUT := $(BUILD)/signoff/sim

sim: rtl extracted
	@rm -rf $(SIM_OUT); \
	signoff sim signoff/lumpa.toml staircase_10msps --corner tt --out $(SIM_OUT) & \
	run=$$!; \
	sh scripts/sim_progress.sh $(SIM_OUT)/spec/staircase_10msps/tt $$run; \
	wait $$run
	@grep -v '^model parameter' $(SIM_OUT)/spec/staircase_10msps/tt/command.log

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
test: deps
	tclsh tests/all.tcl

check: rtl extracted test
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------------------
# Front residue cell layout
# ---------------------------------------------------------------------------
# Magic leaves no GDS when the script stops on an error, so the file itself
# is the check. The build always runs, since it takes seconds.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := $(BUILD)/layout/lumpa_residue_front.gds

.PHONY: layout layout-png extracted

layout:
	@mkdir -p $(BUILD)/layout
	@rm -f $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lumpa_residue_front.tcl \
	    < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@test -s $(LAYOUT) || { tail -20 $(BUILD)/layout/magic.log; exit 1; }

# Magic's netlist of the cell, matched to the schematic's names by signoff,
# with the fingers of each transistor merged into one line (m = fingers),
# which both front stages simulate (extracted = in the configurations).
EXTRACTED := $(BUILD)/extracted/lumpa_residue_front.merged.spice

extracted: layout
	@rm -f $(BUILD)/extracted/lumpa_residue_front.spice $(EXTRACTED)
	signoff extract -D front_netlist= signoff/lumpa_residue_front.toml lumpa_residue_front
	tclsh scripts/merge_fingers.tcl $(BUILD)/extracted/lumpa_residue_front.spice $(EXTRACTED)

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT) doc/lumpa_residue_front.png

# ---------------------------------------------------------------------------
# Runs outside CI
# ---------------------------------------------------------------------------
# Crossings of the corner ranges, the switch on-resistance sweep and the
# speed toggle, each recorded in runs/ whether it passes or not. None of
# them is part of check.
RUNS_OUT      ?= $(BUILD)/runs
RUNS_CONFIG   := runs/lumpa_runs.toml
CROSSINGS     := ss_cold_low ff_hot_low ff_hot_high
CROSS_BENCHES := bias_startup mdac1_loop mdac1_settle stress comparator_offset
CROSS_RUNS    := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSS_BENCHES),$(RUNS_OUT)/crossings/$(bench).$(corner)/status.txt))

.PHONY: crossings crossing-runs switch-sweep speed-toggle toggle-runs

# two simulations at a time
crossings: rtl extracted
	rm -rf $(RUNS_OUT)/crossings
	$(MAKE) -j2 crossing-runs
	tclsh scripts/run_record.tcl crossings runs/crossings.md $(RUNS_OUT)/crossings/*

crossing-runs: $(CROSS_RUNS)

$(RUNS_OUT)/crossings/%/status.txt:
	sh scripts/run_bench.sh $(RUNS_CONFIG) $(basename $*) $(subst .,,$(suffix $*)) $(@D)

switch-sweep: extracted
	sh scripts/run_bench.sh $(RUNS_CONFIG) switch_sweep ss_cold $(RUNS_OUT)/switch_sweep
	tclsh scripts/run_record.tcl switch_sweep runs/switch_sweep.md $(RUNS_OUT)/switch_sweep

# two corners at a time, the record in corner order
TOGGLE_CORNERS := tt ss_cold ff_hot
TOGGLE_RUNS    := $(foreach corner,$(TOGGLE_CORNERS),$(RUNS_OUT)/speed_toggle/$(corner)/status.txt)

speed-toggle: rtl extracted
	rm -rf $(RUNS_OUT)/speed_toggle
	$(MAKE) -j2 toggle-runs
	tclsh scripts/speed_toggle_post.tcl record runs/speed_toggle.md \
	    $(foreach corner,$(TOGGLE_CORNERS),$(RUNS_OUT)/speed_toggle/$(corner))

toggle-runs: $(TOGGLE_RUNS)

$(RUNS_OUT)/speed_toggle/%/status.txt:
	sh scripts/run_bench.sh $(RUNS_CONFIG) speed_toggle $* $(@D)

# ---------------------------------------------------------------------------
# Bias mirror record: trim with 30 mismatch samples, outside CI
# ---------------------------------------------------------------------------
.PHONY: trim-mirror

trim-mirror:
	@mkdir -p $(BUILD)/trim_mirror
	@for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/lumpa.toml bias_trim -j 2 --corner $$corner --samples 30 \
	        --out $(BUILD)/trim_mirror/$$corner > $(BUILD)/trim_mirror/$$corner.txt 2>&1; \
	    status=$$?; \
	    cat $(BUILD)/trim_mirror/$$corner.txt; \
	    [ $$status -eq 0 ] || exit 1; \
	done

# ---------------------------------------------------------------------------
# Datasheet curves from the last sign-off run of lumpa.toml
# ---------------------------------------------------------------------------
.PHONY: plots

plots:
	tclsh scripts/plots.tcl $(BUILD)/signoff/lumpa/spec doc
