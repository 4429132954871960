PYTHON   ?= python3
KIT      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELLS := $(KIT)/spice/sg13g2_stdcell.spice
JOBS     ?= $(shell nproc)

.PHONY: all cosim ctrl logic flow gds rules picture sim decks test signoff crossings review dnl spread spread-budget mismatch datasheet clean

all: cosim ctrl gds

# CONTROLLER FOR D_COSIM
cosim: build/cosim/enkib_ctrl_cosim.so

build/cosim/enkib_ctrl_cosim.so: rtl/enkib_ctrl.sv rtl/enkib_ctrl_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- $(abspath rtl/enkib_ctrl_cosim.v) $(abspath rtl/enkib_ctrl.sv) > vlnggen.log 2>&1
	@test -f $@ || { tail -20 build/cosim/vlnggen.log; exit 1; }

# CONTROLLER AS STANDARD CELLS
ctrl: build/ctrl/enkib_ctrl_cells.spice

build/ctrl/enkib_ctrl_cells.v: rtl/enkib_ctrl.sv scripts/synth_ctrl.ys
	mkdir -p build/ctrl
	cp $(LIBERTY) build/ctrl/typical.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log scripts/synth_ctrl.ys

build/ctrl/enkib_ctrl_cells.spice: build/ctrl/enkib_ctrl_cells.v scripts/ctrl_netlist.py
	$(PYTHON) scripts/ctrl_netlist.py $< $(STDCELLS) $@

# CONTROLLER BENCHES IN ICARUS
logic:
	$(PYTHON) -m enkib.logic build/logic

# CONTROLLER THROUGH THE STOCK OPENROAD FLOW
flow:
	$(PYTHON) scripts/flow.py build/flow

# DRAWN CELLS
PYTHON_EXE ?= $(PYTHON)
DRAWN := enkib_core enkib_tia_sources enkib_tia_loads

gds: $(DRAWN:%=build/gds/%.gds)

$(DRAWN:%=build/gds/%.gds) &: layout/draw.py
	$(PYTHON_EXE) layout/draw.py build/gds

# PICTURE FOR THE README, OUTSIDE CI
picture: gds
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/enkib_core.gds doc/layout_core.png

# OWN RULE CHECK
rules: gds
	$(PYTHON_EXE) layout/rules.py $(DRAWN:%=build/gds/%.gds)

# WHOLE CIRCUIT AT TYPICAL
sim: cosim
	$(PYTHON) -m enkib.powerup --corner typical --set window_shift=0 --dir build/sim/powerup
	$(PYTHON) scripts/plot_powerup.py build/sim/powerup/loop/tran.raw build/sim/powerup_typical.png

# EVERY DECK ONCE AT TYPICAL
decks:
	$(PYTHON) scripts/decks.py -j $(JOBS)

# TESTS AND SIGN-OFF
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) rules
	$(MAKE) decks
	$(MAKE) signoff

signoff: all
	signoff run signoff/enkib_core.toml -j $(JOBS)
	signoff run signoff/enkib.toml -j $(JOBS)
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

# CROSSINGS, OUTSIDE CI
crossings: all
	$(PYTHON) scripts/crossings.py

# CASES OF THE DESIGN REVIEW, OUTSIDE CI
review: all
	$(PYTHON) scripts/crossings.py review

# DAC DNL AGAINST WINDOW SOURCE RESISTANCE, OUTSIDE CI
dnl:
	$(PYTHON) scripts/dnl_source.py

# OUTPUT SPREAD OVER MISMATCH AT SLOW, OUTSIDE CI
spread:
	$(PYTHON) scripts/spread.py --jobs 2

# SHARE OF EACH REFERENCE STAGE IN THE OUTPUT SPREAD, OUTSIDE CI
spread-budget:
	$(PYTHON) scripts/spread_budget.py --corner typical
	$(PYTHON) scripts/spread_budget.py --corner slow

# GM*R OVER 200 MISMATCH SAMPLES AT SLOW, OUTSIDE CI
mismatch: all
	$(PYTHON) scripts/mismatch.py --jobs 2

# DATASHEET AND README RESULTS FROM THE LAST MAKE TEST, OUTSIDE CI
datasheet: gds
	$(PYTHON) scripts/datasheet.py build/signoff $(if $(COMMIT),--commit $(COMMIT)) $(if $(DATE),--date $(DATE)) $(foreach run,$(BESIDE),--beside $(run))

clean:
	rm -rf build
