# ---------------------------------------------------------------------------
# Makefile : netlists, layouts and views of the BIRTA cells
# ---------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

VENV    := .venv
PYTHON  := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
SIZES   := design/sizes.tcl

CELLS    := birta_unit birta_array birta_drv birta_dec birta_tx
LAYOUTS  := birta_unit birta_array birta_drv birta_dec birta_tx
VIEWS    := birta_tx_rc
BENCHES  := tb_spstage tb_spstage_balun tb_drv tb_tran tb_tranlo tb_tran111 tb_settle tb_settlelo tb_wake tb_sp tb_op

NETLISTS := $(CELLS:%=build/netlist/%.spice) $(VIEWS:%=build/netlist/%.spice)
TBS      := $(BENCHES:%=build/netlist/%.spice)
GDS      := $(LAYOUTS:%=build/gds/%.gds) $(VIEWS:%=build/gds/%.gds)
LEFS     := $(LAYOUTS:%=build/lef/%.lef)

.PHONY: all netlist layout lef venv check-fit check-guard lvs-klayout unit unit-layout unit-other test clean

all: netlist layout

netlist: $(NETLISTS) $(TBS)
layout: $(GDS) $(LEFS)
lef: $(LEFS)

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

# xschem exits 1 without a netlist when HOME has no .xschem folder.
# A cell's netlist holds the cells below it, so it is remade when any
# schematic or symbol changes.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(SIZES) $(wildcard xschem/*.sch xschem/*.sym) | build/netlist
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl "source $(SIZES); set top_is_subckt 1; set undo_type memory" \
	  -o build/netlist -N $*.spice $<
	@if grep -n '=?\|IS MISSING' $@; then echo "$@: unresolved size or missing symbol in the netlist"; rm -f $@; exit 1; fi

# A testbench is netlisted as the top level, a plain deck.
build/netlist/tb_%.spice: xschem/tb_%.sch xschem/xschemrc $(SIZES) $(wildcard xschem/*.sch xschem/*.sym) | build/netlist
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl "source $(SIZES); set top_is_subckt 0; set undo_type memory" \
	  -o build/netlist -N tb_$*.spice $<
	@if grep -n '=?\|IS MISSING' $@; then echo "$@: unresolved size or missing symbol in the netlist"; rm -f $@; exit 1; fi

# ---------------------------------------------------------------------------
# Layouts
# ---------------------------------------------------------------------------

build/gds/%.gds build/lef/%.lef: layout/%.tcl layout/draw.tcl layout/gds_fix.py $(SIZES) | build/gds build/lef build/mag
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null > ../$*.magic.log 2>&1 \
	  || { tail -n 40 ../$*.magic.log; exit 1; }
	klayout -b -r layout/gds_fix.py -rd input=build/gds/$*.gds
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

# The array places the unit from build/mag, so the unit is built first.
build/gds/birta_array.gds build/lef/birta_array.lef: build/gds/birta_unit.gds

# The decoder takes its pin pitch from the unit's LEF.
build/gds/birta_dec.gds build/lef/birta_dec.lef: build/gds/birta_unit.gds

# The top places the three cells from build/mag.
build/gds/birta_tx.gds build/lef/birta_tx.lef: build/gds/birta_array.gds build/gds/birta_drv.gds build/gds/birta_dec.gds

build/netlist build/gds build/lef build/mag:
	mkdir -p $@

# ---------------------------------------------------------------------------
# Views under another name
# ---------------------------------------------------------------------------

# birta_tx_rc is the top under a second name, so that sign-off can extract it
# with wire resistance while birta_tx keeps capacitance alone.
build/gds/birta_tx_rc.gds: build/gds/birta_tx.gds layout/rename_top.py
	klayout -b -r layout/rename_top.py -rd input=$< -rd output=$@ -rd name=birta_tx_rc

build/netlist/birta_tx_rc.spice: build/netlist/birta_tx.spice
	@test "$$(grep -c '^\.subckt birta_tx ' $<)" = 1 \
	  || { echo "$<: not exactly one '.subckt birta_tx' line"; exit 1; }
	sed 's/^\.subckt birta_tx /.subckt birta_tx_rc /' $< > $@.tmp
	mv $@.tmp $@

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

# The venv is remade only when requirements.txt changes.
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/ready

check-fit: $(VENV)/ready
	$(PYTHON) tests/check_fit.py

check-guard: build/gds/birta_tx.gds
	klayout -b -r layout/check_guard.py -rd gds=build/gds/birta_tx.gds

# The kit's own KLayout LVS deck on the top, in addition to sign-off's LVS.
lvs-klayout: build/gds/birta_tx.gds build/netlist/birta_tx.spice
	python3 layout/lvs_klayout.py birta_tx

# The unit tests run in two halves of about equal time, side by side under
# make -j. The layout and LVS tests make the first half.
UNIT_LAYOUT = tests/test_lvs_klayout.py tests/test_layout_array.py tests/test_layout_drv.py \
              tests/test_layout_dec.py
UNIT_OTHER  = $(filter-out $(UNIT_LAYOUT),$(sort $(wildcard tests/test_*.py)))

unit: unit-layout unit-other

unit-layout: all $(VENV)/ready
	$(PYTHON) -m pytest -q -p no:cacheprovider $(UNIT_LAYOUT)

unit-other: all $(VENV)/ready
	$(PYTHON) -m pytest -q -p no:cacheprovider $(UNIT_OTHER)

# Sign-off runs only when the unit tests and both layout checks of the top
# have passed. The top's LVS by the kit's deck also runs in the unit tests.
test: unit
	$(MAKE) check-guard
	$(MAKE) lvs-klayout
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/birta_tx.toml; status=$$?; \
	  echo "--- signoff/pending"; cat signoff/pending; \
	  exit $$status

clean:
	rm -rf build
