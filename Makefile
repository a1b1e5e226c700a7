# ==================================================================================================
# Makefile -- netlists, layouts, tests and sign-off
# ==================================================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS    := bcam_cell sleep_footer bcam_column ml_sense sl_driver bcam16x16
NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS      := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlists layout test trends signoff rows size verify plots leakage-fit clean
all: netlists layout signoff

netlists: $(NETLISTS)
layout: $(GDS)

# --- netlists (xschem) ----------------------------------------------------------------------------
# xschem exits 0 even when a tcleval() fails and writes "?" in its place, so every value of the
# netlist is checked for a number here; a netlist that fails is deleted. xschem also writes an empty
# subcircuit for a symbol whose schematic it does not find (the generated column's, in build/xschem).
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1; \
  append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem; \
  source $(CURDIR)/design/sizing.tcl

define netlist_recipe
	@mkdir -p build/netlist build/log $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' \
	  -o $(CURDIR)/build/netlist -N $*.spice $(CURDIR)/$< > build/log/$*.xschem.log 2>&1
	@test -s $@ || { cat build/log/$*.xschem.log; echo "xschem wrote no $@"; exit 1; }
	@if grep -n "^[^*].*[?'@]\|tcleval" $@; then rm -f $@; \
	  echo "$@: a value is not a number (tcleval failed: sizing.tcl not sourced?)"; exit 1; fi
	@grep -q "^\.subckt $* " $@ || { rm -f $@; echo "$@: no .subckt $* (top_is_subckt?)"; exit 1; }
	@awk '/^\.subckt/ { name = $$2; n = 0; next } /^\.ends/ { if (!n) { print name; bad = 1 } next } \
	  /^[^*+]/ { n++ } END { exit bad }' $@ > build/log/$*.empty || { rm -f $@; \
	  echo "$@: empty subcircuit $$(cat build/log/$*.empty) (a schematic xschem did not find)"; exit 1; }
endef

build/netlist/%.spice: xschem/%.sch xschem/%.sym design/sizing.tcl
	$(netlist_recipe)

build/netlist/%.spice: build/xschem/%.sch xschem/%.sym design/sizing.tcl
	$(netlist_recipe)

# The column's schematic is written per footer group, from the sizing's cells per footer.
build/xschem/bcam_column.sch: xschem/bcam_column.tcl design/sizing.tcl
	@mkdir -p build/xschem
	tclsh xschem/bcam_column.tcl design/sizing.tcl $@

build/netlist/bcam_column.spice: xschem/bcam_cell.sch xschem/sleep_footer.sch

# The array's schematic is written by its generator: 16 columns and their periphery. It places
# the column by a copy of its symbol beside the generated column schematic.
build/xschem/bcam16x16.sch: xschem/bcam16x16.tcl build/xschem/bcam_column.sch xschem/bcam_column.sym
	@mkdir -p build/xschem
	cp xschem/bcam_column.sym build/xschem/bcam_column.sym
	tclsh xschem/bcam16x16.tcl $@

build/netlist/bcam16x16.spice: build/xschem/bcam_column.sch xschem/bcam_column.sym \
  xschem/bcam_cell.sch xschem/sleep_footer.sch xschem/ml_sense.sch xschem/sl_driver.sch \
  xschem/ml_sense.sym xschem/sl_driver.sym

# --- layouts (Magic) ------------------------------------------------------------------------------
# Magic's generators raise a parameter below the kit's minimum silently, only saying "must be >="
# in the log, so such a line fails the build.
build/gds/%.gds: layout/%.tcl design/sizing.tcl
	@mkdir -p build/gds build/mag build/log
	@rm -f $@ build/mag/$*.mag
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
	  < /dev/null > $(CURDIR)/build/log/$*.magic.log 2>&1
	@! grep -n "must be >=" build/log/$*.magic.log
	@! grep -n -i "^error\|invalid command\|can't read" build/log/$*.magic.log
	@test -s $@ && test -s build/mag/$*.mag || { tail -20 build/log/$*.magic.log; exit 1; }

# The footer takes its width and vgnd track from build/mag/bcam_cell.mag, the sense its height,
# rails, ml line and n-well, the search line drivers their width and m2 tracks, and the column
# loads both cells' .mag files as its subcells.
build/gds/sleep_footer.gds: build/gds/bcam_cell.gds
build/gds/ml_sense.gds: build/gds/bcam_cell.gds
build/gds/sl_driver.gds: build/gds/bcam_cell.gds
build/gds/bcam_column.gds: build/gds/bcam_cell.gds build/gds/sleep_footer.gds

# The array loads the column, ml_sense and sl_driver as its subcells, and reads the edges of the
# bitcell and the footer from their .mag files, which the column's rule makes.
build/gds/bcam16x16.gds: build/gds/bcam_column.gds build/gds/ml_sense.gds build/gds/sl_driver.gds

# --- hand equations (outside CI) -----------------------------------------------------------------
# Sixty ngspice sweeps, about 2 minutes on 2 workers; the table is committed with its generator.
leakage-fit:
	tclsh drovel/bin/drovel fit spec/bcam16.dict drovel/lib/leakage_fit.tcl

# --- sizing (outside CI) -------------------------------------------------------------------------
# The only writer of design/sizing.tcl, doc/characterisation.md, the fault patches and, through
# plots, doc/plots; runs are kept in build/drovel/record.dict, so a stopped sizing resumes.
size:
	tclsh drovel/bin/drovel size spec/bcam16.dict
	$(MAKE) plots

verify:
	tclsh drovel/bin/drovel verify design/sizing.tcl

# read and hold butterflies and write trip of the sizing into doc/plots (outside CI)
plots:
	tclsh drovel/bin/drovel plot design/sizing.tcl

# --- tests and sign-off ---------------------------------------------------------------------------
test:
	tclsh tests/all.tcl

# footer trends at tt_125 and fs_125, about 3 minutes on 4 workers (outside CI)
trends:
	tclsh drovel/lib/trends.tcl full

# signoff runs while it holds every machine-wide ngspice slot free (at least one), one run a slot
signoff: netlists layout
	tclsh drovel/bin/drovel slots --hold signoff run signoff/bcam16.toml -j {n}

# doc/rows.md from the report of the last sign-off run, which must exist (make signoff)
rows:
	tclsh drovel/lib/rows.tcl build/signoff/bcam16/report.json signoff/bcam16.limits.toml \
	  signoff/bcam16.toml signoff/pending design/sizing.tcl doc/rows.md

clean:
	rm -rf build
