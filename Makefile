CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= sp_hi
CORNER ?= tt
SIGNOFF_OUT := build/signoff
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all signoff table test slope iip3 sim layout layout-png clean

all: signoff table

signoff: layout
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

# Magic does not write EXTBlock on rppd, so extblock.py adds it to the GDS.
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/gailna_core.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/gailna_core.gds || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/gailna_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/gailna_core.gds doc/gailna_core_layout.png

clean:
	rm -rf build
