#==============================================================================
# Makefile  Yerdar LNA build, simulation and sign-off
#==============================================================================

PYTHON  ?= python3
KLAYOUT ?= klayout
CORNER  ?= tt
CORNERS := tt slow cold fast slow_fast_passives
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := sparam noise compression vce ramp idle zout loops

PDK_ROOT    ?= /opt/pdk
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all budget sim layout lef lvs pex xschem crossings model sweeps touchstone datasheet test pytest signoff clean

all: test

#------------------------------------------------------------------------------
# Budget
#------------------------------------------------------------------------------
# One device run a corner, then the cascade from those figures.

budget:
	@mkdir -p build/budget
	@for corner in $(CORNERS); do \
	  signoff sim signoff/yerdar.toml device --corner $$corner || exit 1; \
	  run=build/signoff/yerdar.sim.device/spec/device/$$corner; \
	  grep -hE '^[a-z_0-9]+ = ' $$run/run.log $$run/post.log > build/budget/$$corner.txt || exit 1; \
	done
	$(PYTHON) -m yerdar.budget $(foreach corner,$(CORNERS),build/budget/$(corner).txt)

#------------------------------------------------------------------------------
# Simulation
#------------------------------------------------------------------------------

sim:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/yerdar.toml $$bench --corner $(CORNER) || exit 1; \
	done

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

layout: build/layout/yerdar_core.gds

# The script reads every size from the core's cells, so a change to any of
# them draws the core again.
LAYOUT_CELLS := $(addprefix cells/yerdar_,core.spice mirror.spice clamp.spice params.spice)

# The kit's PCell library writes its preprocessed modules into the temporary
# folder and deletes them, so two layouts drawn at once (the fault copies)
# remove each other's files. Each build gets a folder of its own.
build/layout/yerdar_core.gds: layout/yerdar_core.py yerdar/spice_params.py $(LAYOUT_CELLS)
	@mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$(KIT_KLAYOUT) \
	  $(KLAYOUT) -zz -r layout/yerdar_core.py -rd out=$@

# The abstract is read from the drawn GDS, so a device added to the layout
# reaches it with no edit.
lef: build/lef/yerdar_core.lef

build/lef/yerdar_core.lef: build/layout/yerdar_core.gds layout/lef.py yerdar/spice_params.py cells/yerdar_core.spice
	$(KLAYOUT) -zz -r layout/lef.py -rd gds=$< -rd out=$@

lvs: layout
	signoff run signoff/yerdar_core.toml --only drc,lvs

pex: layout
	signoff extract signoff/yerdar_core.toml

#------------------------------------------------------------------------------
# xschem views
#------------------------------------------------------------------------------
# The LNA's schematic and its test bench netlisted with the kit's xschemrc,
# then the bench's S21 at 76.5 GHz. xschem can exit 1 with no netlist where
# HOME has no .xschem folder, so the runs get a HOME of their own.

XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEMRUN := build/xschem
XSCHEM     = cd xschem && HOME=$(CURDIR)/$(XSCHEMRUN)/home PDK=ihp-sg13g2 \
             xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/$(XSCHEMRUN)

xschem:
	@mkdir -p $(XSCHEMRUN)/home/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' yerdar_lna.sch
	$(XSCHEM) --tcl 'set undo_type memory' yerdar_lna_tb.sch
	@! grep -l "IS MISSING" $(XSCHEMRUN)/*.spice
	cd $(XSCHEMRUN) && HOME=$(CURDIR)/$(XSCHEMRUN)/home ngspice -b yerdar_lna_tb.spice > yerdar_lna_tb.log 2>&1
	@grep '^s21_db = ' $(XSCHEMRUN)/yerdar_lna_tb.log

#------------------------------------------------------------------------------
# Crossings
#------------------------------------------------------------------------------
# Outside CI. Each bench at each crossing, in a run folder of its own.

CROSSINGS := fast_hot_low fast_hot_high slow_cold_high slow_fast_passives fast_slow_passives
CROSSING_BENCHES ?= vce ramp idle sparam noise zout loops

crossings: layout
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench.$$corner || exit 1; \
	  done; \
	done

#------------------------------------------------------------------------------
# Model
#------------------------------------------------------------------------------
# The model bench runs the block runs at one corner, writes the model card
# and compiles the model. Card and OSDI file are kept in build/model/CORNER.

MODEL_RUN = build/model/run.$(CORNER)/spec/model/$(CORNER)

# The card and the model are kept even when a row of the bench is missed, so
# that the sweeps can still run on them, and the row's verdict is returned.
model: layout
	@mkdir -p build/model/$(CORNER)
	signoff sim signoff/yerdar.toml model --corner $(CORNER) --samples 0 \
	  --out build/model/run.$(CORNER); status=$$?; \
	cp $(MODEL_RUN)/yerdar_lna_fit.model $(MODEL_RUN)/yerdar_lna.osdi build/model/$(CORNER)/ \
	  || exit 1; exit $$status

# Outside CI. The long compression and two-tone sweeps on the model at every
# corner, recorded in doc/sweeps.
# A corner whose model bench misses a row is still swept, and the target
# then fails.
sweeps:
	@status=0; \
	for corner in $(CORNERS); do \
	  $(MAKE) --no-print-directory model CORNER=$$corner || status=1; \
	done; \
	$(PYTHON) -m yerdar.sweeps --models build/model --out doc/sweeps $(CORNERS) || status=1; \
	exit $$status

#------------------------------------------------------------------------------
# Touchstone views
#------------------------------------------------------------------------------
# Outside CI. At every corner, the extracted core's own 9-port at the ports
# that the match cell meets, and the LNA's own two-port from the sparam
# bench, labelled with the band where its lumped match holds. The 9-port
# joined with the match cell's elements must give back the LNA's two-port.
# Each corner's times and that difference are kept in
# build/touchstone/times.txt.

TOUCHSTONE := build/touchstone
JOBS       ?= 2

touchstone: layout
	@mkdir -p $(TOUCHSTONE)
	@rm -f $(TOUCHSTONE)/times.txt
	@status=0; \
	$(MAKE) --no-print-directory -k -j $(JOBS) $(CORNERS:%=touchstone-%) || status=1; \
	cat $(TOUCHSTONE)/times.txt; \
	exit $$status

touchstone-%:
	@start=$$(date +%s); \
	signoff sim benches/touchstone.toml core_ports --corner $* --samples 0 \
	  --out $(TOUCHSTONE)/run.core.$* || exit 1; \
	cp $(TOUCHSTONE)/run.core.$*/spec/core_ports/$*/yerdar_core_$*.s9p $(TOUCHSTONE)/ || exit 1; \
	middle=$$(date +%s); \
	signoff sim signoff/yerdar.toml sparam --corner $* --samples 0 \
	  --out $(TOUCHSTONE)/run.lna.$* || exit 1; \
	$(PYTHON) -m yerdar.core_ports lna $(TOUCHSTONE)/run.lna.$*/spec/sparam/$*/sp_fixed.s2p \
	  $(TOUCHSTONE)/yerdar_lna_$*.s2p $* || exit 1; \
	end=$$(date +%s); \
	joined=$$($(PYTHON) -m yerdar.join $(TOUCHSTONE)/yerdar_core_$*.s9p \
	  $(TOUCHSTONE)/yerdar_lna_$*.s2p) || exit 1; \
	echo "$* core $$((middle - start)) s, lna $$((end - middle)) s, $$joined" >> $(TOUCHSTONE)/times.txt

#------------------------------------------------------------------------------
# Datasheet
#------------------------------------------------------------------------------
# From the sign-off runs and the model sweep summary. RUNS, SWEEPS and DOCS
# can point at a scratch tree while working.

RUNS   ?= build/signoff
SWEEPS ?= doc/sweeps/model_sweeps.csv
DOCS   ?= doc

datasheet:
	$(PYTHON) -m yerdar.datasheet --runs $(RUNS) --sweeps $(SWEEPS) --out $(DOCS)

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

test: pytest layout lef signoff

pytest:
	$(PYTHON) -m pytest -q

# Every configuration runs whole, and each one's verdict is kept. The drawn
# core's own run goes first, then the two LNA configurations side by side,
# because the schematic one fills the workers that the long extracted runs
# leave idle.
signoff:
	@status=0; \
	signoff run signoff/yerdar_core.toml || status=1; \
	$(MAKE) --no-print-directory -k -j 2 $(filter-out signoff-yerdar_core,$(CONFIGS:signoff/%.toml=signoff-%)) || status=1; \
	exit $$status

signoff-%:
	signoff run signoff/$*.toml

clean:
	rm -rf build spec
