# Komva LNA: typical-corner benches, tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise stab start settle top twotone bias

.PHONY: typical test signoff check

# the main job: every bench at the typical corner, and the results table
typical:
	@for bench in $(BENCHES); do signoff sim signoff/lna.toml $$bench --corner tt --samples 0 || exit 1; done

test:
	tclsh tests/meas/all.tcl

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff
