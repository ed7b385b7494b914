#----------------------------------------------------------------------
# Makefile   views, benches and sign-off of strongarm_sa
#----------------------------------------------------------------------

PYTHON   ?= python3
SIZES    ?= sizes/strongarm_sa.toml
CELL      = strongarm_sa
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM    = xschem -n -s -q -x --rcfile $(XSCHEMRC)
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC     = magic -dnull -noconsole -rcfile $(MAGICRC)
BENCHES   = decision offset

.PHONY: all views schematic netlist benches gds lef install-views tables tables-accuracy mismatch test signoff check clean

all: views benches

views: netlist gds lef

#----------------------------------------------------------------------
# Schematic and netlist
#----------------------------------------------------------------------

schematic: build/xschem/$(CELL).sch

build/xschem/$(CELL).sch build/xschem/$(CELL).sym: $(SIZES) zinlatch/writer.py zinlatch/sizes.py
	$(PYTHON) -m zinlatch.writer $(SIZES) --out build/xschem

netlist: build/netlist/$(CELL).spice

build/netlist/$(CELL).spice: build/xschem/$(CELL).sch
	mkdir -p build/netlist
	cd build/xschem && $(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o ../netlist -N $(CELL).spice $(CELL).sch
	test -s $@

#----------------------------------------------------------------------
# Benches
#----------------------------------------------------------------------

benches: $(BENCHES:%=build/benches/%.spice)

build/benches/%.spice: xschem/tb/%.sch xschem/$(CELL).sym
	mkdir -p build/benches
	cd xschem/tb && $(XSCHEM) --tcl 'set undo_type memory' -o ../../build/benches -N $*.spice $*.sch
	test -s $@

#----------------------------------------------------------------------
# Layout
#----------------------------------------------------------------------

gds: build/gds/$(CELL).gds

lef: build/lef/$(CELL).lef

build/gds/$(CELL).gds build/lef/$(CELL).lef: layout/$(CELL).tcl $(SIZES)
	mkdir -p build/gds build/lef build/mag
	rm -f build/gds/$(CELL).gds build/lef/$(CELL).lef
	# Magic exits 0 after a Tcl error, so the check is on the files written.
	$(MAGIC) layout/$(CELL).tcl > build/mag/$(CELL).log 2>&1 \
	  && test -s build/gds/$(CELL).gds && test -s build/lef/$(CELL).lef \
	  || (tail -20 build/mag/$(CELL).log; exit 1)

# copies the rebuilt views over the committed ones, to be committed
install-views: build/xschem/$(CELL).sch build/lef/$(CELL).lef
	cp build/xschem/$(CELL).sch build/xschem/$(CELL).sym xschem/
	mkdir -p lef && cp build/lef/$(CELL).lef lef/

#----------------------------------------------------------------------
# Device data
#----------------------------------------------------------------------

SPEC = specs/strongarm.toml

# gm/ID tables, one ngspice process a corner, corners in parallel
tables:
	$(PYTHON) -m zinlatch.tables $(SPEC) --out build/tables

# the tables against ngspice off their grid, one corner after another
tables-accuracy:
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  echo "corner $$corner"; \
	  $(PYTHON) -m zinlatch.tables $(SPEC) --out build/tables --accuracy build/tables/$$corner.npz || exit 1; \
	done

# mismatch fit from the kit's tt_mm models, committed under data/
mismatch:
	$(PYTHON) -m zinlatch.mismatch --out data/mismatch_sky130.csv

#----------------------------------------------------------------------
# Tests and sign-off
#----------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/strongarm.toml

check: all test signoff

clean:
	rm -rf build
