# tandemcells: `make` builds every netlist and layout, `make check` is the test command.

VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
KITS := sky130 sg13g2
CONFIGS := prims_sky130 prims_sg13g2 ota_sky130
BUILD := build
CORES := $(shell nproc)

# an empty, unset or read-only HOME gets a folder of its own, for pip and the tools
ifeq ($(shell [ -n "$$HOME" ] && [ -d "$$HOME" ] && [ -w "$$HOME" ] && echo ok),)
export HOME := $(CURDIR)/$(BUILD)/home
$(shell mkdir -p "$(HOME)")
endif

.PHONY: all venv netlists layouts built test checks signoff check bench pending picture clean

all: netlists layouts

# the virtual environment with the package and its test tools, made on first use
venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	@python=""; \
	for candidate in python3.11 python3.12 python3.13 python3 /usr/bin/python3; do \
	  if command -v $$candidate >/dev/null 2>&1 && $$candidate -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2>/dev/null; then \
	    python=$$candidate; break; fi; \
	done; \
	[ -n "$$python" ] || { echo "make: no Python 3.11 or newer on PATH"; exit 1; }; \
	if ! $$python -c 'import venv, ensurepip' 2>/dev/null; then \
	  apt-get update -qq && apt-get install -y -qq python3-venv || exit 1; fi; \
	echo "make: virtual environment $(VENV) from $$python"; \
	rm -rf $(VENV) && $$python -m venv $(VENV) && \
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]' || { rm -rf $(VENV); exit 1; }
	@touch $@

netlists: $(INSTALLED)
	@for kit in $(KITS); do $(PYTHON) cells/netlists.py $$kit $(BUILD)/cells/$$kit || exit 1; done

# the cells of each table, then every block that has a floorplan on that kit
layouts: $(INSTALLED)
	@for kit in $(KITS); do $(PYTHON) -m tandemcells build --kit $$kit --out $(BUILD) || exit 1; done
	@for floorplan in blocks/*/*/floorplan.toml; do [ -e "$$floorplan" ] || continue; \
	  kit=$$(basename $$(dirname $$floorplan)); block=$$(basename $$(dirname $$(dirname $$floorplan))); \
	  $(PYTHON) -m tandemcells block --kit $$kit --out $(BUILD) $$block || exit 1; \
	done

# the same build without the table, for the targets below
built:
	@$(MAKE) --no-print-directory netlists layouts > /dev/null

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

# own checks on every built cell of their kind and the rings check on every block, and the bias diode of every OTA schematic against its devices
checks: built
	@for kit in $(KITS); do \
	  matched=$$($(PYTHON) -m tandemcells list --kit $$kit --primitive pair mirror caparray array) || exit 1; \
	  [ -n "$$matched" ] || { echo "checks: no matched cell in the $$kit table"; exit 1; }; \
	  for cell in $$matched; do \
	    $(PYTHON) -m tandemcells.checks.centroid $(BUILD)/gds/$$kit/$$cell.gds $(BUILD)/gds/$$kit/$$cell.units.json || exit 1; \
	  done; \
	  ringed=$$($(PYTHON) -m tandemcells list --kit $$kit --primitive ring pair mirror resarray channel bias array) || exit 1; \
	  blocks=$$(for floorplan in blocks/*/$$kit/floorplan.toml; do [ -e "$$floorplan" ] && echo $(BUILD)/gds/$$kit/$$(basename $$(dirname $$(dirname $$floorplan))).gds; done); \
	  $(PYTHON) -m tandemcells.checks.rings $$kit $$(for cell in $$ringed; do echo $(BUILD)/gds/$$kit/$$cell.gds; done) $$blocks || exit 1; \
	done
	@$(PYTHON) -m tandemcells.checks.sg13g2_rules $(BUILD)/gds/sg13g2/*.gds
	@schematics=$$(ls blocks/ota/*/ota.spice 2>/dev/null); \
	[ -n "$$schematics" ] || { echo "checks: no OTA schematic under blocks/ota"; exit 1; }; \
	for schematic in $$schematics; do \
	  kit=$$(basename $$(dirname $$schematic)); \
	  $(PYTHON) -m tandemcells.checks.tracking $$kit $$schematic || exit 1; \
	done

# every configuration side by side; each run's output goes to build/signoff-NAME.out
# the OTA's bench runs outnumber the cells' checks many times, so it takes every core and each prims run a quarter
# beside it for their few minutes
# LVS does not compare resistor bodies, so each array's A resistance at tt is held to its hand value after the runs;
# each MIM array's A capacitance, plate wiring included, is held to its hand value too, the OTA's UGB at tt to gm over C, and its CM loop margin to the overshoot of a vcm step
# the OTA's input noise and offset sigma are held to the units' own noise and mismatch, each unit alone at the OTA's operating point
signoff: built
	@mkdir -p $(BUILD)
	@status=0; for config in $(CONFIGS); do \
	  case $$config in ota_*) jobs=$(CORES);; *) jobs=$$(( $(CORES) / 4 ));; esac; [ $$jobs -ge 1 ] || jobs=1; \
	  ( signoff run -j $$jobs signoff/$$config.toml > $(BUILD)/signoff-$$config.out 2>&1; echo $$? > $(BUILD)/signoff-$$config.rc ) & \
	done; wait; \
	for config in $(CONFIGS); do cat $(BUILD)/signoff-$$config.out; \
	  [ "$$(cat $(BUILD)/signoff-$$config.rc)" = 0 ] || status=1; done; \
	for kit in $(KITS); do \
	  $(PYTHON) -m tandemcells.checks.segment_value $$kit $(BUILD)/signoff/prims_$$kit/spec/prims/tt/run.log || status=1; \
	  $(PYTHON) -m tandemcells.checks.cap_value $$kit $(BUILD)/signoff/prims_$$kit/spec/prims/tt/run.log || status=1; \
	done; \
	$(PYTHON) studies/ota/ugb_hand.py $(BUILD)/signoff/ota_sky130/spec/values.csv || status=1; \
	$(PYTHON) studies/ota/cm_step.py $(BUILD)/signoff/ota_sky130/spec/values.csv || status=1; \
	$(PYTHON) studies/ota/noise_hand.py $(BUILD)/signoff/ota_sky130/spec/values.csv || status=1; \
	$(PYTHON) studies/ota/offset_hand.py $(BUILD)/signoff/ota_sky130/spec/values.csv || status=1; \
	exit $$status

pending:
	@echo "== signoff/pending"; grep -v '^#' signoff/pending | grep -v '^$$'

# each stage runs even when one before it failed; the last line counts them
check: all
	@passed=0; failed=0; \
	for stage in test checks signoff; do \
	  if $(MAKE) --no-print-directory $$stage; then passed=$$((passed + 1)); else failed=$$((failed + 1)); echo "check: stage $$stage failed"; fi; \
	done; \
	$(MAKE) --no-print-directory pending; \
	echo "check: $$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

bench: $(INSTALLED)
	@for kit in $(KITS); do $(PYTHON) -m tandemcells bench --kit $$kit --runs 5 || exit 1; done
	@$(PYTHON) -m tandemcells.route.bench

# the datasheets' pictures, KIT:CELL each
PICTURES := sky130:pair_l sg13g2:pair_l sky130:res_l sky130:cap_m sky130:channel_l sg13g2:channel_l sky130:bias_track sg13g2:bias_track sky130:stage sg13g2:stage

picture: layouts
	@for picture in $(PICTURES); do kit=$${picture%%:*}; cell=$${picture#*:}; \
	  klayout -zz -r doc/tools/picture.py -rd kit=$$kit -rd gds=$(BUILD)/gds/$$kit/$$cell.gds -rd png=doc/$$cell-$$kit.png || exit 1; \
	done

clean:
	rm -rf $(BUILD)
