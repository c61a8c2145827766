CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= sp_hi
CORNER ?= tt
SIGNOFF_OUT := build/signoff

.PHONY: all signoff table test slope iip3 sim clean

all: signoff table

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

table:
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  test -f $(SIGNOFF_OUT)/$$name/spec/table.md || { echo "no results table for $$name"; exit 1; }; \
	  echo "## $$name"; cat $(SIGNOFF_OUT)/$$name/spec/table.md; done

test:
	tclsh tests/run.tcl

slope:
	tclsh tools/slope.tcl benches/slope.sp benches/slope.inc

iip3:
	signoff sim signoff/gailna.toml iip3 --corner tt

sim:
	signoff sim signoff/gailna.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# Crossings of the supply, temperature and passive ranges, outside CI
.PHONY: crossings
CROSSINGS_JOBS ?= 3

crossings:
	signoff run crossings/crossings.toml -j $(CROSSINGS_JOBS) -v
