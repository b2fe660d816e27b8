PYTHON ?= python3
BENCHES := regulation psr quiescent dropout loop loadstep offset startup ripple fbb inner limit onset ringdown budget
CORNER ?= tt

.PHONY: all install tables plots sizing budget layout wires sim test blocks margins crossings model-cards sweeps results datasheet datasheet-runs clean

all: install tables layout sim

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

# every drawn cell's GDS and LEF, and the core's extraction with resistance on
# its supplies, which the regulator's rows simulate
LEAVES := ldo_core ldo_bias ldo_pass ldo_mlg
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	@for cell in $(LEAVES); do $(PYTHON) layout/$$cell.py build/layout/$$cell.gds | grep -v '^group' || exit 1; done
	$(PYTHON) layout/ldo.py build/layout/ldo.gds
	@rm -f build/layout/ldo.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/layout/lef.log 2>&1
	@test -s build/layout/ldo.lef || { echo "make: Magic wrote no LEF, see build/layout/lef.log"; exit 1; }
	@rm -f build/extracted/ldo_core.spice build/extracted/ldo_core_supplies.spice
	signoff extract signoff/ldo_core.toml ldo_core > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	$(PYTHON) layout/supplies.py build/extracted/ldo_core.spice build/extracted/ldo_core_supplies.spice

# every bench at one corner, the rows and figures as signoff prints them. A
# missed row (ea_gain_5ma) exits 1 and is printed; a bench that gives no value
# or an error stops make.
sim: tables layout
	@mkdir -p build/sim; for bench in $(BENCHES); do \
	  log=build/sim/$$bench.log; \
	  signoff sim signoff/ldo.toml $$bench --corner $(CORNER) --out build/sim/$$bench > $$log 2>&1; status=$$?; \
	  grep -v '^Not a sign-off' $$log; \
	  if [ $$status -gt 1 ] || grep -q 'not measured\|runs failed\|^SIGNOFF ERROR' $$log; then \
	    echo "make: bench $$bench failed, see $$log"; exit 1; \
	  fi; \
	done

# what CI runs: the tables from the kit, the unit tests, then the whole sign-off
test: sizing layout
	$(PYTHON) -m pytest -q tests
	for cell in $(LEAVES); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run signoff/ldo_macro.toml
	signoff run signoff/ldo.toml

# cells/ldo.spice's wire loads between leaves, from the macro's extraction
wires: layout
	for cell in $(LEAVES) ldo_macro; do signoff run signoff/$$cell.toml --only pex > /dev/null || exit 1; done
	$(PYTHON) layout/wire_loads.py cells/ldo.spice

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

# the model's parameter cards, one a corner, from the model bench's own block runs
MODEL_RUNS := build/model
model-cards:
	@mkdir -p $(MODEL_RUNS)
	@# the rows' verdicts are the sign-off's business; the cards need only the block runs
	-signoff sim signoff/ldo.toml model --corner $(CORNERS) -j4 --out $(MODEL_RUNS)/runs > $(MODEL_RUNS)/sim.log 2>&1
	@for corner in tt slow_cold slow_hot fast_hot; do \
	  $(PYTHON) model/extract.py --card $(MODEL_RUNS)/runs/spec/model/$${corner}_vdd_1.1 ldo_$$corner model/ldo_$$corner.mod || exit 1; \
	done

# the behavioural model over load, temperature and corner with the committed cards (doc/sweeps.rst)
sweeps:
	$(PYTHON) design/sweeps.py

# the README's results table, from the last whole sign-off run
results:
	$(PYTHON) doc/results.py build/signoff

# datasheet runs two at a time, then its plots and tables
DATASHEET := build/datasheet
CORNERS := tt,slow_cold,slow_hot,fast_hot
CAPACITORS := 1e-7,1.5e-7,2.2e-7,4.7e-7,1e-6,2.2e-6,4.7e-6,1e-5
ESRS := 0.001,0.01,0.1,0.3,1
VALUES ?= build/signoff/ldo/spec/values.csv
RUN_psr := psr --corner $(CORNERS) --at vdd=1.0,1.1,1.32
RUN_quiescent := quiescent --corner $(CORNERS) --at temp=-20,27,85
RUN_regulation := regulation --corner $(CORNERS)
RUN_loop_tt := loop --corner tt --at vdd=1.2 --at cout=$(CAPACITORS)
RUN_loop_tt_esr := loop --corner tt --at vdd=1.2 --at esr=$(ESRS)
RUN_loop_slow_cold := loop --corner slow_cold --at vdd=1.0 --at cout=$(CAPACITORS)
RUN_loop_slow_cold_esr := loop --corner slow_cold --at vdd=1.0 --at esr=$(ESRS)
RUN_transients := loadstep startup ripple --corner tt
RUN_fbb := fbb --corner slow_hot,fast_hot
RUN_limit := limit onset --corner $(CORNERS) --samples 0
RUN_noise := noise --corner $(CORNERS)
DATASHEET_RUNS := loop_tt loop_slow_cold loop_tt_esr loop_slow_cold_esr limit psr quiescent regulation transients fbb noise

datasheet:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j2 datasheet-runs && \
	$(PYTHON) doc/plots.py $(DATASHEET) && \
	$(PYTHON) doc/datasheet_figures.py $(DATASHEET) $(VALUES) && \
	echo "datasheet: $$(( $$(date +%s) - start )) s"

datasheet-runs: $(addprefix datasheet-run-,$(DATASHEET_RUNS))

# signoff sim exits 1 when a row misses (ea_gain_5ma in every loop run); a run
# that fails leaves no table, which the figure scripts refuse
datasheet-run-%:
	@mkdir -p $(DATASHEET)
	@echo "signoff sim signoff/ldo.toml $(RUN_$*) -j 1" > $(DATASHEET)/$*.cmd
	@echo "== $*"
	@signoff sim signoff/ldo.toml $(RUN_$*) -j 1 --out $(DATASHEET)/$* > $(DATASHEET)/$*.log 2>&1; \
	  test $$? -le 1 || { echo "datasheet: $* failed, see $(DATASHEET)/$*.log"; exit 1; }

clean:
	rm -rf build
