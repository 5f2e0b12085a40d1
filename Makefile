# biasgen build and checks

CELLS := bmr startup casgen abgen pdctl
DRAWN := $(filter-out draw,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
BENCHES := reference loop startup function wake powerdown supply compliance classab offset standby model
CROSSING_BENCHES := reference loop startup function wake powerdown compliance classab
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
PICTURES := $(DRAWN:%=doc/layout_%.png)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlists layouts views model pictures sim test pytest signoff pending branches crossings loads clean

all: netlists layouts views model

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

model: build/model/biasgen.osdi

build/model/biasgen.osdi: model/biasgen.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# xschem needs a settings folder in HOME, and the memory undo keeps parallel runs apart.
# The kit's xschemrc reads PDK, which may name another kit in the caller's environment.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/$(@D) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $@.log)"; rm -f $@; exit 1; }

# Magic runs each script in the cell's own folder, where the script writes CELL.gds.
# layout/draw.tcl holds the drawing procedures that the scripts source.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > ../$*.log 2>&1
	@test -s build/layout/$*/$*.gds || { echo "magic wrote no $*.gds (see build/layout/$*.log)"; exit 1; }
	cp build/layout/$*/$*.gds $@

# The top cell places the leaf cells' GDS and writes its LEF in the same Magic run
build/layout/biasgen.gds: $(CELLS:%=build/layout/%.gds)

build/lef/biasgen.lef: build/layout/biasgen.gds
	@mkdir -p $(@D)
	@test -s build/layout/biasgen/biasgen.lef || { echo "magic wrote no biasgen.lef (see build/layout/biasgen.log)"; exit 1; }
	cp build/layout/biasgen/biasgen.lef $@

# the top level with the leaf netlists, the schematic that the top cell's layout is matched to
build/spice/biasgen.spice: spice/biasgen.sp $(NETLISTS)
	@mkdir -p $(@D)
	cat $^ > $@

views: build/layout/biasgen.gds build/lef/biasgen.lef build/spice/biasgen.spice

# the layout plots in doc/ are committed, so this runs by hand after a layout change
pictures: $(PICTURES)

doc/layout_%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON) scripts/layout_png.py $< $@

# the top cell's picture is its floorplan, with the placed cells, straps and pins named
doc/layout_biasgen.png: build/layout/biasgen.gds scripts/floorplan_png.py
	$(PYTHON) scripts/floorplan_png.py $< $@

sim: netlists layouts views model
	@for bench in $(BENCHES); do \
		signoff sim signoff/biasgen.toml $$bench --corner tt --samples 0 | grep -v '^Not a sign-off'; \
	done

# the view tests read the LEF that make views writes
pytest: views
	$(PYTHON) -m pytest -q tests

signoff: netlists layouts views model
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; test -f signoff/pending && { grep -v "^\s*$$" signoff/pending || true; }

# the pending list is printed whatever the verdict
test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

# power-down current of every device at fast_hot, a record for the design notes
branches: netlists
	$(PYTHON) scripts/branches.py

# each block's shortest bench at the crossings of the ranges, once, outside CI, on the whole macro
# extracted. CROSSING_FLAGS=--schematic takes every cell from its schematic.
CROSSING_FLAGS ?=

crossings: netlists layouts views
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/crossings.toml $$bench --samples 0 $(CROSSING_FLAGS) | tee build/crossings/$$bench.txt; \
	done

# wake into 1 to 8 receivers and 1 to 8 pF on every line at each corner, a record outside CI that
# keeps failed points. LOAD_FLAGS=--schematic takes every cell from its schematic.
LOAD_WORKERS ?= 4
LOAD_FLAGS ?=

loads: netlists layouts views model
	$(PYTHON) scripts/loads.py run --workers $(LOAD_WORKERS) $(LOAD_FLAGS)
	$(PYTHON) scripts/loads.py record

# records of the Verilog-A model from the cards of a sign-off run, once, outside CI
RUN ?= build/signoff/biasgen
MODEL_RECORDS := temperature supply duty standby

.PHONY: records $(MODEL_RECORDS:%=records-%) plots

records: model
	$(PYTHON) scripts/records.py --run $(RUN) --out build/records $(MODEL_RECORDS)

$(MODEL_RECORDS:%=records-%): records-%: model
	$(PYTHON) scripts/records.py --run $(RUN) --out build/records $*

# the datasheet plots in doc/ are committed, so this runs by hand after a sign-off run and the records
plots:
	$(PYTHON) scripts/plots.py --runs $(RUN) --records build/records --out doc
