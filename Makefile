# grelock: the main job (make) and the tests (make test)

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CORNER ?= typ
KPY ?= $(or $(PYTHON_EXE),python3)
SIM := build/signoff/grelock.sim.loop/spec/loop/$(CORNER)
OSC := build/signoff/grelock.sim.osc/spec/osc/typ
STAMP = $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)

.PHONY: all check setup loop plots plant crossings layout layout-rc layout-png test pytest signoff pending clean

all: loop

# tools first, one line each
check:
	@command -v ngspice >/dev/null && echo "check: ngspice $$(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1)" \
	  || { echo "check: ngspice is missing (ngspice 45 must be on PATH)"; exit 1; }
	@command -v signoff >/dev/null && echo "check: signoff found" \
	  || { echo "check: signoff is missing (the project's sign-off must be on PATH)"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" && echo "check: IHP SG13G2 kit in $${PDK_ROOT:-/opt/pdk}" \
	  || { echo "check: the IHP SG13G2 kit is missing under $${PDK_ROOT:-/opt/pdk}"; exit 1; }
	@command -v magic >/dev/null && echo "check: magic found" \
	  || { echo "check: magic is missing (it draws the detector, layout/pd.tcl)"; exit 1; }
	@$(KPY) -c "import klayout.db" 2>/dev/null && echo "check: klayout module in $(KPY)" \
	  || { echo "check: $(KPY) has no klayout module (set PYTHON_EXE to a Python that has it)"; exit 1; }
	@command -v iverilog >/dev/null && echo "check: $$(iverilog -V 2>/dev/null | head -1)" \
	  || { echo "check: iverilog is missing (Icarus runs the logic bench, tests/logic)"; exit 1; }
	@command -v netgen >/dev/null && echo "check: netgen found" \
	  || { echo "check: netgen is missing (it runs the detector's LVS, signoff/pd.toml)"; exit 1; }

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# the main job: the loop bench at one corner, its progress, figures and lock plot, then the verdict
loop: check setup
	@rm -rf build/signoff/grelock.sim.loop; mkdir -p build/main
	@echo "loop bench at $(CORNER): about 50 minutes (45 to 65 CPU minutes a corner); progress below"
	@signoff sim signoff/grelock.toml loop --corner $(CORNER) > build/main/loop.$(CORNER).txt 2>&1 & pid=$$!; \
	  until [ -f $(SIM)/command.log ] || ! kill -0 $$pid 2>/dev/null; do sleep 2; done; \
	  tail -n +1 -F --pid=$$pid $(SIM)/command.log 2>/dev/null | grep --line-buffered '^#'; \
	  wait $$pid; rc=$$?; \
	  grep -qE '^locked = ' $(SIM)/command.log 2>/dev/null || { cat build/main/loop.$(CORNER).txt; exit 1; }; \
	  echo "--- loop bench figures ($(CORNER)) ---"; grep -E '^[a-z_0-9]+ = ' $(SIM)/command.log; \
	  $(PY) benches/plot_lock.py $(SIM)/lock.csv build/main/lock.$(CORNER).png "commit $(STAMP), corner $(CORNER)" \
	    || { echo "loop: the lock plot was not drawn"; [ $$rc -ne 0 ] || rc=1; }; \
	  echo "--- verdict of signoff sim (exit $$rc) ---"; tail -n 3 build/main/loop.$(CORNER).txt; \
	  exit $$rc

# the committed plots, stamped with the commit
plots: check setup
	signoff sim signoff/grelock.toml osc --corner typ
	$(PY) benches/plot_tuning.py $(OSC)/bands.csv doc/plots/tuning.png "commit $(STAMP), corner typ"
	$(MAKE) loop CORNER=typ
	cp build/main/lock.typ.png doc/plots/lock.png

# the logic bench's plant parameters, from the model bench at typ (tests/cases/plant_typ.json is generated)
plant: setup
	signoff sim signoff/grelock.toml model --corner typ
	cp build/signoff/grelock.sim.model/spec/model/typ/params.json tests/cases/plant_typ.json

# the block benches at the crossing corners (outside CI; the Crossings notes), two runs at once
CROSSINGS := fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
CROSS_BENCHES := pd_icp pd_quad lpf_ac cml2cmos_quiet clkout c2c_fb refrx div4 vwin osc div_range release

crossings: check setup
	@mkdir -p build
	signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) -j 2 --out build/signoff/crossings \
	  > build/crossings.txt 2>&1; rc=$$?; \
	  grep -E '^row ' build/crossings.txt; tail -n 2 build/crossings.txt; \
	  $(PY) benches/corner_table.py --corners $(CROSSINGS) build/signoff/crossings/spec/values.csv; exit $$rc

# the drawn detector pd: the kit's npn cells, Magic, then the EXTBlock layer Magic leaves out of rppd,
# then the wires and cuts against the kit's current densities; outputs in build/layout/, never committed
MAGICRC = $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: check
	@rm -rf build/layout; mkdir -p build/layout
	$(KPY) layout/npn.py build/layout/npn.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pd.tcl < /dev/null > build/layout/magic.log 2>&1; \
	  test -s build/layout/pd.gds || { cat build/layout/magic.log; echo "layout: Magic wrote no pd.gds"; exit 1; }
	$(KPY) layout/extblock.py build/layout/pd.gds
	$(KPY) layout/density.py build/layout/wires.csv
	@echo "layout: build/layout/pd.gds"

# the static sink ratio with resistance extracted beside the signed-off capacitance-only extraction (outside CI)
layout-rc: layout
	signoff sim layout/pd_c.toml pd_static --corner typ --out build/signoff/pd_c
	signoff sim layout/pd_rc.toml pd_static --corner typ --out build/signoff/pd_rc

# the committed picture of the layout, stamped with the commit
layout-png: layout
	$(KPY) layout/plot.py build/layout/pd.gds doc/plots/pd_layout.png "commit $(STAMP)"

test: check setup pytest signoff

pytest: setup
	JOBS=$(JOBS) $(PY) -m pytest -q -rxX tests

# signoff's exit codes decide: PASS or OPEN passes, FAIL or ERROR fails; the drawn detector's run goes beside the loop's
signoff: setup layout
	@signoff run signoff/pd.toml -j 2 > build/signoff.pd.txt 2>&1 & pid=$$!; \
	signoff run signoff/grelock.toml -j $(JOBS); rc=$$?; \
	wait $$pid; rcpd=$$?; echo "--- signoff/pd.toml (exit $$rcpd) ---"; cat build/signoff.pd.txt; \
	echo "--- open items (signoff/pending) ---"; cat signoff/pending; \
	[ $$rc -eq 0 ] && [ $$rcpd -eq 0 ]

pending:
	@echo "--- open items (signoff/pending) ---"
	@cat signoff/pending

clean:
	rm -rf build
