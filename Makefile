# ------------------------------------------------------------------
# Makefile   netlists, tests and sign-off of bidtrim
# ------------------------------------------------------------------

LEAVES   := banba_core error_amp startup trim_array dist_mirror
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
NETLISTS := $(LEAVES:%=build/%.spice)
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist layout extracted plot rules test function signoff datasheet clean

all: netlist layout extracted

# ------------------------------------------------------------------
# Leaf netlists from the committed schematics
# ------------------------------------------------------------------

netlist: $(NETLISTS) build/bandgap.spice

# xschem exits without a netlist where HOME has no .xschem folder
build/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# drawn core's schematic: its three leaves and the level above
build/bandgap.spice: build/banba_core.spice build/error_amp.spice build/startup.spice cells/bandgap.spice
	cat $^ > $@

# ------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------

layout: build/layout/bandgap.gds

build/layout/bandgap.gds: layout/bandgap.tcl layout/resistor_layers.py
	@command -v magic >/dev/null || { echo "magic is not installed"; exit 1; }
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/bandgap.tcl < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE (the kit's KLayout Python) is not set"; exit 1; }
	$(PYTHON_EXE) layout/resistor_layers.py $@

# Extracted core for the simulations. Magic's npn13G2 carries no selft, so
# the model's self-heating comes back on; its thermal node returns NaN from
# the temperature limiter at a few uA, so selft=0 is set as in the schematic.
# The dummy npn13G2 of the array, every terminal on VSS, are left out: LVS
# drops them too, and their floating inner nodes stall the operating point.
build/bandgap.pex.spice: build/layout/bandgap.gds build/bandgap.spice signoff/bandgap.toml
	signoff extract -D extracted= signoff/bandgap.toml bandgap
	sed -E -e '/^X[^ ]+ ([^ ]+) \1 \1 \1 npn13g2/Id' \
	    -e 's/^(X[^ ]* .* npn13g2( .*)?)$$/\1 selft=0/I' build/extracted/bandgap.spice > $@
	@test "$$(grep -ci ' npn13g2 ' $@)" = "$$(grep -ci 'npn13g2.* selft=0' $@)" || { echo "selft not set on every npn13g2"; exit 1; }

extracted: build/bandgap.pex.spice

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

# the tests run in a venv of their own, made from requirements.txt
VENV := build/venv

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Scripts that signoff starts as python3 import the packages of
# requirements.txt, so the recipes that simulate find the venv's python3
# first. It is private to keep the venv's own recipe on the plain path.
SIMULATING := function signoff datasheet crossings startup_seeds release_seeds hold_seeds function_seeds trim_seeds \
              outputs_seeds compliance_sweep trim-report
$(SIMULATING): private export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# picture of the drawn core for the documents
plot: build/layout/bandgap.gds
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE (the kit's KLayout Python) is not set"; exit 1; }
	$(PYTHON_EXE) layout/plot.py $< doc/bandgap_layout.png $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# own measurement of LU.b and the wide-metal rules on the drawn core
rules: build/layout/bandgap.gds
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE (the kit's KLayout Python) is not set"; exit 1; }
	$(PYTHON_EXE) layout/rules.py $<

test: netlist layout extracted $(VENV)/done
	$(VENV)/bin/python -m pytest -q tests benches/records
	$(MAKE) rules

function: netlist layout extracted $(VENV)/done
	signoff sim signoff/bidtrim.toml function --corner tt

signoff: netlist layout extracted $(VENV)/done
	signoff run signoff/bandgap.toml
	signoff run signoff/bidtrim.toml

# ------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------

DATASHEET_CONFIG  := benches/datasheet/datasheet.toml
DATASHEET_CORNERS := tt,slow_cold,fast_hot
DATASHEET_PLOT    := $(VENV)/bin/python benches/datasheet/plot.py
DATASHEET_SIM     := signoff sim $(DATASHEET_CONFIG) -j 2

# The core's loop row can miss without spoiling its curve, so that run may
# exit 1; the plot script refuses any run that left no data or an error line.
datasheet: netlist layout extracted $(VENV)/done
	rm -rf build/datasheet
	$(DATASHEET_PLOT) stamp build/datasheet
	$(DATASHEET_SIM) sweeps trim_curve --corner $(DATASHEET_CORNERS) --out build/datasheet/corners
	$(DATASHEET_SIM) powerup_wave --corner tt --at temp=-20,100 --at vdd=1.08,1.32 --out build/datasheet/powerup
	$(DATASHEET_SIM) noise_extracted --corner tt --out build/datasheet/noise_extracted
	$(DATASHEET_SIM) noise_schematic --corner tt --schematic --out build/datasheet/noise_schematic
	signoff sim signoff/bandgap.toml -j 2 loop --corner $(DATASHEET_CORNERS) --out build/datasheet/core_loop; \
	  test $$? -le 1
	$(DATASHEET_PLOT) plot build/datasheet doc

clean:
	rm -rf build

# recorded runs outside CI
include benches/records/records.mk
