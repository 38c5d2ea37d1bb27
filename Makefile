# Komva LNA: typical-corner benches, tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise stab start settle top twotone bias
# the two readings of each drawn block's extraction, pre_layout=0 and 1
READINGS := bare estimate

.PHONY: typical test rules signoff check

# the main job: every bench at the typical corner, and the results table
typical: layout rtl
	@for reading in $(READINGS); do for bench in $(BENCHES); do \
	    signoff sim signoff/lna.toml $$bench --corner tt --samples 0 -D reading=$$reading || exit 1; done; done

test:
	tclsh tests/all.tcl meas
	tclsh tests/all.tcl rules
	tclsh tests/all.tcl model
	tclsh tests/all.tcl lef

# our own LU.b and wide-line spacing measurement on the drawn blocks
rules:
	@test -n "$$PYTHON_EXE" || { echo "rules: PYTHON_EXE is not set"; exit 1; }
	@status=0; for cell in $(LAYOUT_BLOCKS); do \
	    $$PYTHON_EXE layout/layout_rules.py build/layout/$$cell.gds || status=1; done; exit $$status

# every configuration on both readings, several runs at a time (flow/check.tcl)
signoff: layout rtl
	tclsh flow/check.tcl signoff $(CONFIGS)

# the tests and the signoff runs side by side
check: layout rtl
	tclsh flow/check.tcl test signoff $(CONFIGS)

# the shortest bench of each block at the crossings outside the locked corners, outside CI
.PHONY: crossings
crossings: layout
	tclsh flow/crossings.tcl

# the gain step over 100 mismatch samples at ss_cold, on the reading with the lower step, outside CI
.PHONY: mismatch-corner
mismatch-corner: layout
	tclsh flow/mismatch_corner.tcl

# the core with wiring resistance on its RF nets against the capacitance-only
# extraction, sp and noise at tt on both readings, outside CI
.PHONY: rc-check
rc-check: layout
	tclsh flow/rc_check.tcl

# the model's IIP3 from the typical two-tone, checked at 6 dB less input, outside CI
.PHONY: model-iip3
model-iip3: layout
	tclsh flow/model_iip3.tcl $(MODEL_RUNS)

# the model's parameter packages from the model bench at every corner and reading, outside CI
.PHONY: model-params
model-params: layout
	tclsh flow/model_params.tcl $(MODEL_RUNS)

# the model's compression figures from the single-tone sweep at tt on both readings, outside CI
.PHONY: model-sat
model-sat: layout
	tclsh flow/model_sat.tcl

# the controller compiled for ngspice's d_cosim (Icarus), read by the top bench
.PHONY: rtl
rtl: build/rtl/lna_ctrl

build/rtl/lna_ctrl: rtl/lna_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# datasheet curves from finished runs of both readings, by default those of make signoff
PLOTS_RUN ?= build/signoff
.PHONY: plots
plots:
	tclsh doc/plots.tcl $(PLOTS_RUN) build/plots
	python3 doc/plots.py $(PLOTS_RUN) build/plots doc/datasheet

# the datasheet's tables from a finished run, named by RUN_NAME
SIGNOFF_RUN ?= build/signoff
.PHONY: datasheet
datasheet:
	@test -n "$(RUN_NAME)" || { echo "datasheet: give RUN_NAME, the run that made the figures"; exit 1; }
	tclsh doc/datasheet.tcl $(SIGNOFF_RUN) "$(RUN_NAME)"

# S-parameters of both ranges at tt as Touchstone files in build/touchstone, not committed
.PHONY: touchstone
touchstone: layout
	tclsh flow/touchstone.tcl

# the bias reference's DC point against a ramp for other start-up sizes, outside CI
.PHONY: startup-points
startup-points:
	tclsh flow/startup_points.tcl

# time-step convergence of the transient benches at tt, outside CI
.PHONY: converge
converge:
	tclsh flow/converge.tcl

# The drawn blocks: GDS, Magic's extraction, the two readings of it with
# merged fingers that signoff simulates (bare: pre_layout=0, estimate:
# pre_layout=1), the fill keep-out, and a LEF abstract. The keep-out goes in
# after the extraction, because Magic reads it as obstruction types that hide
# most of the wiring's coupling.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BLOCKS := lna_core lna_bias

.PHONY: layout
layout: build/layout/built

# built in a folder of its own and moved in whole, so that a bench started
# meanwhile never reads half a netlist
LAYOUT_SOURCES := $(foreach cell,$(LAYOUT_BLOCKS),layout/$(cell).tcl cells/$(cell).spice) \
	layout/extblock.py layout/keepout.py layout/extract.tcl layout/merge.tcl layout/lef.tcl
build/layout/built: $(LAYOUT_SOURCES)
	rm -rf build/layout.new && mkdir -p build/layout.new
	@for cell in $(LAYOUT_BLOCKS); do \
	    echo "layout: $$cell"; \
	    LAYOUT_DIR=build/layout.new $(MAGIC) layout/$$cell.tcl > build/layout.new/$$cell.draw.log 2>&1; \
	    test -s build/layout.new/$$cell.gds || { tail -20 build/layout.new/$$cell.draw.log; exit 1; }; \
	    $${PYTHON_EXE:?needs a Python with the klayout module} layout/extblock.py build/layout.new/$$cell.gds || exit 1; \
	    LAYOUT_DIR=build/layout.new LAYOUT_CELL=$$cell $(MAGIC) layout/extract.tcl > build/layout.new/$$cell.extract.log 2>&1; \
	    test -s build/layout.new/$$cell.magic.spice || { tail -20 build/layout.new/$$cell.extract.log; exit 1; }; \
	    tclsh layout/merge.tcl build/layout.new/$$cell.magic.spice cells/$$cell.spice build/layout.new/$$cell || exit 1; \
	    if [ -f build/layout.new/$$cell.keepout ]; then \
	        $$PYTHON_EXE layout/keepout.py build/layout.new/$$cell.gds build/layout.new/$$cell.keepout || exit 1; fi; \
	    LAYOUT_DIR=build/layout.new LAYOUT_CELL=$$cell $(MAGIC) layout/lef.tcl > build/layout.new/$$cell.lef.log 2>&1; \
	    test -s build/layout.new/$$cell.lef || { tail -20 build/layout.new/$$cell.lef.log; exit 1; }; \
	done
	touch build/layout.new/built
	rm -rf build/layout.old && if [ -d build/layout ]; then mv build/layout build/layout.old; fi
	mv build/layout.new build/layout && rm -rf build/layout.old
