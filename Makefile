# Package environment, cells of signoff/prims.toml, the drive tile and the tests, all from a clean clone
VENV ?= .venv
BUILD ?= build
ASCSTACK ?= $(VENV)/bin/ascstack
PYTHON ?= $(VENV)/bin/python
# the driver's array is named, so a missing one fails the rule instead of dropping out
RINGED_GDS = $(wildcard $(BUILD)/gds/array_*.gds) $(BUILD)/gds/drive_array.gds

# The system Python refuses pip outside a virtual environment (PEP 668), so
# every target runs from .venv, made here on first use.
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e ".[test]"
	touch $@

venv: $(VENV)/installed

run: venv
	$(ASCSTACK) prim cascode --wcs 40u --fingers 10 --shared-diff --report

cells: venv
	$(ASCSTACK) prim cascode --wcs 40u --fingers 10 --shared-diff --name cascode_10f --build $(BUILD)
	$(ASCSTACK) prim cascode --wcs 40u --fingers 10 --name cascode_10f_mid --build $(BUILD)
	$(ASCSTACK) prim cascode --wcs 4u --fingers 2 --shared-diff --name cascode_2f --build $(BUILD)
	$(ASCSTACK) prim cascode --wcs 100u --fingers 20 --shared-diff --name cascode_20f --build $(BUILD)
	$(ASCSTACK) prim cascode --wcs 8u --wcg 12u --fingers 4 --name cascode_4f_wcg --build $(BUILD)
	$(ASCSTACK) prim ring --around cascode_10f --kind ptap --build $(BUILD)
	$(ASCSTACK) prim ring --around cascode_10f --kind ntap --build $(BUILD)
	$(ASCSTACK) prim array --cells 1,2,4 --wcs 4u --fingers 1 --name array_1_2_4 --build $(BUILD)
	$(ASCSTACK) prim strap --current 8.5m --layer metal2 --length 20u --build $(BUILD)
	$(ASCSTACK) prim strap --current 8.5m --layer metal2 --length 20u --to topmetal1 --build $(BUILD)
	$(ASCSTACK) prim strap --current 1.85m --layer metal1 --length 10u --to metal2 --build $(BUILD)
	$(ASCSTACK) prim strap --current 37m --layer topmetal1 --length 20u --to topmetal2 --build $(BUILD)
	$(ASCSTACK) prim cmim --c 2p --split 4 --build $(BUILD)
	$(ASCSTACK) prim cmim --c 1p --split 1 --build $(BUILD)
	$(ASCSTACK) prim rppd --values 2k,1k,1k --build $(BUILD)
	$(ASCSTACK) prim rppd --values 1k --build $(BUILD)
	$(ASCSTACK) prim rppd --values 4k --width 0.5u --name rppd_4k_w0p5 --build $(BUILD)

# the driver's schematic netlist, its benches and its cell array. The
# conductors are sized for the side current at most_current: the op bench's
# 26.43 mA in low mode, and in mid and full mode the average under drive,
# which rises to 28.56 and 33.19 mA at the pcomp bench's top level.
drive: venv
	$(ASCSTACK) block drive --build $(BUILD)
	$(ASCSTACK) prim array --cells 1,2,4 --wcs 80u --wcg 112u --fingers 8 --fold 8 --name drive_array \
		--current low=27m,mid=30m,full=34m --modes low=101,mid=110,full=111 --build $(BUILD)

# The closed-ring rule over every built array. Finding no array GDS at all is a
# failure, never an empty pass.
check-rings: venv
	@test -n "$(wildcard $(BUILD)/gds/array_*.gds)" || { echo "check-rings: no array GDS in $(BUILD)/gds" >&2; exit 1; }
	$(PYTHON) -m ascstack.checks.rings $(RINGED_GDS)

# pictures of the driver's cell array in doc/drive.rst
figures: drive
	$(PYTHON) -m ascstack.layout.png $(BUILD)/gds/drive_array.gds drive_array doc/figures/drive_array.png --width 400
	$(PYTHON) -m ascstack.layout.png $(BUILD)/gds/drive_array.gds drive_array doc/figures/drive_array_rows.png \
		--width 600 --box=-1,13.8,17,44.2

# our cells against the same devices drawn with the kit's nmosHV PCells
density: cells drive
	$(VENV)/bin/python -m ascstack.density --build $(BUILD)

test: venv
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf $(BUILD)

.PHONY: venv run cells drive check-rings figures density test clean
