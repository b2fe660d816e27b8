PYTHON ?= python3
BENCHES := regulation psr quiescent dropout loop loadstep offset startup ripple fbb inner limit onset ringdown budget
CORNER ?= tt

.PHONY: all install tables plots sizing budget layout sim test blocks margins crossings sweeps results clean

all: install layout sim

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

tables:
	$(PYTHON) design/tables.py build

plots: tables
	$(PYTHON) design/tables.py plot

# pass device and gate pole figures from the tables
sizing: tables
	$(PYTHON) design/sizing.py

# offset, dropout and rejection from the tables alone, PSR at 1.1 V (doc/budget.rst)
budget: tables
	$(PYTHON) design/budget.py --corner $(CORNER)

# the core's GDS
layout:
	$(PYTHON) layout/ldo_core.py build/layout/ldo_core.gds

# every bench at one corner, the rows and figures as signoff prints them
sim:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/ldo.toml $$bench --corner $(CORNER) --out build/sim/$$bench | grep -v '^Not a sign-off' || exit 1; \
	done

# what CI runs: the tables from the kit, the unit tests, then the whole sign-off
test: sizing layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ldo_core.toml
	signoff run signoff/ldo.toml

# block benches outside signoff, typical corner
blocks:
	@mkdir -p build/blocks
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/
	@for deck in benches/blocks/*.sp; do \
	  echo "== $$deck"; \
	  (cd build/blocks && PDK=ihp-sg13g2 ngspice -b ../../$$deck 2>&1) | grep ' = ' || exit 1; \
	done

# the rows again with the core's wire loads scaled, outside CI (doc/margins.rst)
margins:
	$(PYTHON) design/margins.py

# block benches at the corner crossings, outside CI (doc/crossings.rst)
crossings:
	$(PYTHON) design/crossings.py

# the behavioural model over load, temperature and corner, outside CI (doc/sweeps.rst)
sweeps: layout
	$(PYTHON) design/sweeps.py

# the README's results table, from the last whole sign-off run
results:
	$(PYTHON) doc/results.py build/signoff

clean:
	rm -rf build
