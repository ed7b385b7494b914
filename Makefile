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
SPEC     ?= specs/strongarm.toml
LIMITS    = signoff/strongarm.limits.toml

# The sizer's rebuild must repeat the committed point bit for bit, and
# OpenBLAS picks its kernels by processor. The machine image fixes them
# to Haswell's, and so does this line where the environment does not.
export OPENBLAS_CORETYPE ?= Haswell

.PHONY: FORCE all views schematic schematic-png netlist benches gds lef install-views tables tables-accuracy mismatch wiring devices referral referral-two-step size size-two-step size-area split feasibility front check-layout symmetry-sensitivity symmetry-predict offset-trace test signoff check clean

all: views benches sized

views: netlist gds lef

#----------------------------------------------------------------------
# Schematic and netlist
#----------------------------------------------------------------------

# The views follow the sizes file named last, not only its date
build/sizes.path: FORCE
	mkdir -p build
	echo '$(SIZES)' | cmp -s - $@ || echo '$(SIZES)' > $@

FORCE:

schematic: build/xschem/$(CELL).sch

build/xschem/$(CELL).sch build/xschem/$(CELL).sym: $(SIZES) build/sizes.path zinlatch/writer.py zinlatch/sizes.py
	$(PYTHON) -m zinlatch.writer $(SIZES) --out build/xschem

netlist: build/netlist/$(CELL).spice

build/netlist/$(CELL).spice: build/xschem/$(CELL).sch
	mkdir -p build/netlist
	cd build/xschem && $(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o ../netlist -N $(CELL).spice $(CELL).sch
	test -s $@

# Generated picture of the schematic for the datasheet, committed. PNG
# export needs an X display, so the target runs xschem under xvfb-run
# and is made outside CI.
SCHEMATIC_PNG = doc/datasheet/$(CELL)_schematic.png

schematic-png: build/xschem/$(CELL).sch
	mkdir -p $(dir $(SCHEMATIC_PNG))
	rm -f $(SCHEMATIC_PNG)
	cd build/xschem && xvfb-run -a -s '-screen 0 2400x1600x24' xschem -q --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem zoom_full; xschem print png $(CURDIR)/$(SCHEMATIC_PNG) 2000 1150; exit' $(CELL).sch
	test -s $(SCHEMATIC_PNG)

#----------------------------------------------------------------------
# Benches
#----------------------------------------------------------------------

benches: $(BENCHES:%=build/benches/%.spice)

# Every bench reads its load, common mode, enable timing and levels
# from this include, rewritten when the spec file or its name changes.
# A missing spec file is left to the writer, so that its message names
# the file.
build/spec.path: FORCE
	mkdir -p build
	echo '$(SPEC)' | cmp -s - $@ || echo '$(SPEC)' > $@

build/benches/conditions.spice: $(wildcard $(SPEC)) build/spec.path $(LIMITS) zinlatch/conditions.py zinlatch/spec.py
	rm -f $@
	$(PYTHON) -m zinlatch.conditions $(SPEC) --out $@

build/benches/%.spice: xschem/tb/%.sch xschem/$(CELL).sym build/benches/conditions.spice
	mkdir -p build/benches
	cd xschem/tb && $(XSCHEM) --tcl 'set undo_type memory' -o ../../build/benches -N $*.spice $*.sch
	test -s $@
	$(PYTHON) -m zinlatch.conditions $(SPEC) --check-driver $@ || (rm -f $@; exit 1)

#----------------------------------------------------------------------
# Layout
#----------------------------------------------------------------------

gds: build/gds/$(CELL).gds

lef: build/lef/$(CELL).lef

build/gds/$(CELL).gds build/lef/$(CELL).lef: layout/$(CELL).tcl $(SIZES) build/sizes.path
	mkdir -p build/gds build/lef build/mag
	rm -f build/gds/$(CELL).gds build/lef/$(CELL).lef
	# Magic exits 0 after a Tcl error, so the check is on the files written.
	SIZES=$(SIZES) $(MAGIC) layout/$(CELL).tcl > build/mag/$(CELL).log 2>&1 \
	  && test -s build/gds/$(CELL).gds && test -s build/lef/$(CELL).lef \
	  || (tail -20 build/mag/$(CELL).log; exit 1)

# copies the rebuilt views over the committed ones, to be committed
install-views: build/xschem/$(CELL).sch build/lef/$(CELL).lef
	cp build/xschem/$(CELL).sch build/xschem/$(CELL).sym xschem/
	mkdir -p lef && cp build/lef/$(CELL).lef lef/

#----------------------------------------------------------------------
# Device and wiring data
#----------------------------------------------------------------------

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

# wiring capacitance per net from the last sign-off extraction, committed under data/
EXTRACTED ?= build/signoff/strongarm/spec/offset/tt_sample_1/cells.spice

wiring:
	$(PYTHON) -m zinlatch.wiring $(EXTRACTED) --out data/wiring_$(CELL).csv

# device figures of the sizer's hand equations, from the tables
devices:
	$(PYTHON) -m zinlatch.devices $(SPEC) --tables build/tables --out data/devices_$(CELL).csv

# simulated factors, delay and energy on the sizer's grid, and the
# decomposition of the first cut
referral:
	$(PYTHON) -m zinlatch.referral $(SPEC) --grid specs/strongarm_grid.toml \
	  --out data/referral_$(CELL).csv --work build/referral/grid
	$(PYTHON) -m zinlatch.referral $(SPEC) --decompose sizes/$(CELL).first_cut.toml \
	  --out data/decomposition_$(CELL).csv --work build/referral/first_cut

# the same for the two-step tail of attempt 2, on its own grid
referral-two-step:
	$(PYTHON) -m zinlatch.referral $(SPEC) --grid specs/strongarm_grid_two_step.toml \
	  --out data/referral_two_step_$(CELL).csv --work build/referral/two_step

#----------------------------------------------------------------------
# Layout rules
#----------------------------------------------------------------------

# guard ring, output shields and symmetry, one line a rule
check-layout: build/gds/$(CELL).gds build/extracted/$(CELL).spice
	$(PYTHON) -m zinlatch.layoutcheck check

build/extracted/$(CELL).spice: build/gds/$(CELL).gds build/netlist/$(CELL).spice
	signoff extract signoff/strongarm.toml

# trip point against capacitance on p, q, lp and ln at tt, committed under data/
symmetry-sensitivity: build/extracted/$(CELL).spice benches
	$(PYTHON) -m zinlatch.layoutcheck sensitivity

# systematic offset that the capacitance differences predict, against
# the offset row of the last sign-off run
symmetry-predict: build/extracted/$(CELL).spice
	$(PYTHON) -m zinlatch.layoutcheck predict

# offset samples, trip point and pair factors at ff_hot of the extraction
# with its resistors shorted, its coupling grounded or both, against the
# schematic with the wiring table; the seed check reads the run folders
# of 'signoff sim signoff/strongarm.toml offset --corner tt'
offset-trace: EXTRACTED = build/extracted/$(CELL).spice
offset-trace: build/extracted/$(CELL).spice benches
	$(PYTHON) -m zinlatch.offset_trace $(EXTRACTED) $(if $(JOBS),--jobs $(JOBS)) --out build/offset_trace

#----------------------------------------------------------------------
# Sizer
#----------------------------------------------------------------------

SIZER_INPUTS = specs/strongarm_sizer.toml specs/strongarm_grid.toml sizes/$(CELL).base.toml \
  data/devices_$(CELL).csv data/mismatch_sky130.csv data/referral_$(CELL).csv data/wiring_$(CELL).csv \
  zinlatch/sizer.py zinlatch/referral.py zinlatch/runs.py zinlatch/devices.py zinlatch/mismatch.py

ROUNDS_RECORD = data/sizer_rounds_$(CELL).toml

sized: build/sizes/$(CELL).sized.toml

# rebuilt in CI from the committed tables, factors and delay rounds, with
# only the last round's check simulated, and compared with sizes/
build/sizes/$(CELL).sized.toml: $(SIZER_INPUTS) $(ROUNDS_RECORD) build/benches/offset.spice build/benches/decision.spice
	$(PYTHON) -m zinlatch.sizer specs/strongarm_sizer.toml --pq kept --best --rounds-from $(ROUNDS_RECORD) \
	  --out $@ --work build/sizer

# every round simulated, and its record written under data/
size: benches
	$(PYTHON) -m zinlatch.sizer specs/strongarm_sizer.toml --pq kept --best --rounds-out $(ROUNDS_RECORD) \
	  --out sizes/$(CELL).sized.toml --work build/sizer_rounds

# attempt 2: the two-step tail, sized on its own grid
size-two-step: benches
	$(PYTHON) -m zinlatch.sizer specs/strongarm_sizer_two_step.toml --pq kept --best \
	  --out sizes/$(CELL).attempt2_two_step.toml --work build/sizer_two_step --rebuild 'make size-two-step'

# the least-energy point within the sigma goal once the area goal is 110 um2
size-area: benches
	$(PYTHON) -m zinlatch.sizer specs/strongarm_sizer.toml --pq kept --area 110 \
	  --out sizes/$(CELL).area_110.toml --work build/sizer_area --rebuild 'make size-area'

# energy split of SIZES at ff_hot and 5 mV, one probed run
split: benches
	$(PYTHON) -m zinlatch.split $(SIZES) $(if $(GRID),--grid $(GRID)) $(if $(WIRING),--wiring $(WIRING)) \
	  --work build/split/$(notdir $(basename $(SIZES)))

# schematic runs of SIZES with the wiring table: 40 samples on signoff's
# seeds and 40 on seeds 101 to 140 at every corner
feasibility: benches
	$(PYTHON) -m zinlatch.feasibility $(SIZES) $(if $(GRID),--grid $(GRID)) $(if $(WIRING),--wiring $(WIRING)) \
	  --out build/feasibility/$(notdir $(basename $(SIZES))).json \
	  --work build/feasibility/$(notdir $(basename $(SIZES))) --rst doc/feasibility/$(notdir $(basename $(SIZES))).rst

# the sizer's front: its point at each sigma goal, with the same rounds
# of simulation as make size, run at tt with both seed sets and at the
# delay and energy corners without samples
FRONT_SIGMAS = 9.2 9.5 10 10.5 11 12 13 14 15

front: benches
	mkdir -p build/front
	for sigma in $(FRONT_SIGMAS); do \
	  if $(PYTHON) -m zinlatch.sizer specs/strongarm_sizer.toml --pq kept --sigma $$sigma \
	      --out build/front/sigma_$$sigma.toml --work build/front/sizer_$$sigma; then \
	    $(PYTHON) -m zinlatch.feasibility build/front/sigma_$$sigma.toml --corners tt ss_cold ss_hot ff_hot \
	      --sample-corners tt --out build/front/sigma_$$sigma.json --work build/front/sigma_$$sigma || exit 1; \
	  else echo "front: no point at a sigma goal of $$sigma mV"; fi; \
	done

#----------------------------------------------------------------------
# Tests and sign-off
#----------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/strongarm.toml

check: all test check-layout signoff

clean:
	rm -rf build
