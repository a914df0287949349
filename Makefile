# riot-sizer build
SPEC ?= specs/sky130_1v2.tcl
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGIC_RC)

.PHONY: all views layout test signoff crossings floorplan table clean

all: views layout

# Write the netlists, benches and layout scripts
views:
	tclsh bin/riot-sizer $(SPEC) -o views

# Draw each cell with Magic, the blocks before the top, and write its GDS into build/gds
# and the top's LEF into build/lef
layout: views
	@mkdir -p build
	@echo "layout: cco"
	@$(MAGIC) views/cco_layout.tcl > build/cco.magic.log 2>&1 || { tail -20 build/cco.magic.log; exit 1; }
	@grep 'riot-layout: wrote\|magic drc' build/cco.magic.log
	@echo "layout: ring_clock"
	@$(MAGIC) views/ring_clock_layout.tcl > build/ring_clock.magic.log 2>&1 || { tail -20 build/ring_clock.magic.log; exit 1; }
	@grep 'riot-layout: wrote\|magic drc' build/ring_clock.magic.log
	@echo "layout: osc_pair"
	@$(MAGIC) views/osc_pair_layout.tcl > build/osc_pair.magic.log 2>&1 || { tail -20 build/osc_pair.magic.log; exit 1; }
	@grep 'riot-layout: wrote\|magic drc' build/osc_pair.magic.log

# Synthesise the readout onto the kit's cells at the sizer's W and M, and write its SPICE view
.PHONY: readout
readout:
	@mkdir -p build/readout
	@tclsh bin/readout-gates setup views/readout_sizes.txt build/readout
	@echo "readout: yosys"
	@TMPDIR=/tmp yosys -q -l build/readout/synth.log -s rtl/synth.ys > /dev/null || { tail -20 build/readout/synth.log; exit 1; }
	@grep -m1 -E '^ +[0-9]+ +[0-9.]+ +cells$$' build/readout/synth.log | awk '{print "readout: " $$1 " cells, " $$2 " um2"}'
	@tclsh bin/readout-gates spice views/readout_sizes.txt build/readout/readout_gates.v build/readout/readout.spice
	@cp build/readout/readout.spice views/readout.spice

# Run the project's own tests
test: readout
	tclsh tests/all.tcl

# Run the whole sign-off on what was just built
signoff: layout
	signoff run signoff/osc_pair.toml

# Run the CCO sweep at the supply, process and passive crossings (outside CI)
crossings: layout
	signoff extract signoff/osc_pair.toml cco
	tclsh bench/crossings.tcl -netlist build/extracted/cco.spice -o build/crossings.txt

# Measure the CCO at 5 uA and the clock at every crossing on the extracted netlists and write
# tech/count_table.tcl, which the sizer reads for M (outside CI). Unlike crossings this does not
# depend on layout: that target rewrites views/ and redraws build/gds, which others may be using,
# so run make layout first yourself when the design has changed.
.PHONY: count-table
count-table:
	signoff extract signoff/osc_pair.toml cco
	signoff extract signoff/osc_pair.toml ring_clock
	tclsh bench/count_table.tcl -cco build/extracted/cco.spice -ring build/extracted/ring_clock.spice -o tech/count_table.tcl

# Draw the CCO's floor plan for its guide from the GDS just built (outside CI)
floorplan: layout
	$(PYTHON_EXE) doc/figures/floorplan.py build/gds/cco.gds cco doc/figures/cco_floorplan.png

# Measure the device table again (outside CI)
table:
	tclsh char/characterise.tcl -j 2

clean:
	rm -rf build
