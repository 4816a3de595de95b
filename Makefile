#==============================================================================
# Makefile  Yerdar LNA build, simulation and sign-off
#==============================================================================

PYTHON  ?= python3
CORNER  ?= tt
CORNERS := tt slow cold fast
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := sparam noise compression vce ramp idle loops

.PHONY: all budget sim test pytest signoff clean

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
# Tests and sign-off
#------------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# Every configuration runs whole, and each one's verdict is kept.
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build spec
