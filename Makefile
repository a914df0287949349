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

# Run the project's own tests
test:
	tclsh tests/all.tcl

# Run the whole sign-off on what was just built
signoff: layout
	signoff run signoff/osc_pair.toml

# Run the CCO sweep at the supply, process and passive crossings (outside CI)
crossings: layout
	signoff extract signoff/osc_pair.toml cco
	tclsh bench/crossings.tcl -netlist build/extracted/cco.spice -o build/crossings.txt

# Draw the CCO's floor plan for its guide from the GDS just built (outside CI)
floorplan: layout
	$(PYTHON_EXE) doc/figures/floorplan.py build/gds/cco.gds cco doc/figures/cco_floorplan.png

# Measure the device table again (outside CI)
table:
	tclsh char/characterise.tcl -j 2

clean:
	rm -rf build
