# Komva LNA: typical-corner benches, tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise stab start settle top twotone bias

.PHONY: typical test rules signoff check

# the main job: every bench at the typical corner, and the results table
typical: layout
	@for bench in $(BENCHES); do signoff sim signoff/lna.toml $$bench --corner tt --samples 0 || exit 1; done

test:
	tclsh tests/all.tcl meas
	tclsh tests/all.tcl rules

# our own LU.b and wide-line spacing measurement on the drawn core
rules:
	@test -n "$$PYTHON_EXE" || { echo "rules: PYTHON_EXE is not set"; exit 1; }
	$$PYTHON_EXE flow/layout_rules.py build/layout/lna_core.gds

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

check: layout test signoff

# the shortest bench of each block at the crossings outside the locked corners, outside CI
.PHONY: crossings
crossings:
	tclsh flow/crossings.tcl

# time-step convergence of the transient benches at tt, outside CI
.PHONY: converge
converge:
	tclsh flow/converge.tcl

# The drawn core: GDS, Magic's extraction, and the netlist with merged fingers that signoff simulates
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout:
	rm -f build/layout/lna_core.* && mkdir -p build/layout
	$(MAGIC) layout/lna_core.tcl > build/layout/draw.log 2>&1
	test -s build/layout/lna_core.gds || { tail -20 build/layout/draw.log; exit 1; }
	$${PYTHON_EXE:?needs a Python with the klayout module} layout/extblock.py build/layout/lna_core.gds
	$(MAGIC) layout/extract.tcl > build/layout/extract.log 2>&1
	test -s build/layout/lna_core.magic.spice || { tail -20 build/layout/extract.log; exit 1; }
	tclsh layout/merge.tcl build/layout/lna_core.magic.spice cells/lna_core.spice build/layout/lna_core.merged.spice
