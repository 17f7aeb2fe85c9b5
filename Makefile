# tandemcells: `make` builds every netlist and layout, `make check` is the test command.

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
KITS := sky130
CONFIGS := prims_sky130
BUILD := build

.PHONY: all netlists layouts built test checks signoff check bench pending picture clean

all: netlists layouts

netlists:
	@for kit in $(KITS); do $(PYTHON) cells/netlists.py $$kit $(BUILD)/cells/$$kit || exit 1; done

layouts:
	@for kit in $(KITS); do $(PYTHON) -m tandemcells build --kit $$kit --out $(BUILD) || exit 1; done

# the same build without the table, for the targets below
built:
	@$(MAKE) --no-print-directory netlists layouts > /dev/null

test:
	$(PYTHON) -m pytest -q tests

# own checks on every built cell of their kind
checks: built
	@for kit in $(KITS); do \
	  pairs=$$($(PYTHON) -m tandemcells list --kit $$kit --primitive pair) || exit 1; \
	  for cell in $$pairs; do \
	  $(PYTHON) -m tandemcells.checks.centroid $(BUILD)/gds/$$kit/$$cell.gds $(BUILD)/gds/$$kit/$$cell.units.json || exit 1; \
	done; done

# every configuration side by side; each run's output goes to build/signoff-NAME.out
signoff: built
	@mkdir -p $(BUILD)
	@status=0; for config in $(CONFIGS); do \
	  ( signoff run signoff/$$config.toml > $(BUILD)/signoff-$$config.out 2>&1; echo $$? > $(BUILD)/signoff-$$config.rc ) & \
	done; wait; \
	for config in $(CONFIGS); do cat $(BUILD)/signoff-$$config.out; \
	  [ "$$(cat $(BUILD)/signoff-$$config.rc)" = 0 ] || status=1; done; exit $$status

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

bench:
	@for kit in $(KITS); do $(PYTHON) -m tandemcells bench --kit $$kit --runs 5 || exit 1; done

# the datasheet's picture of pair_l
picture: layouts
	klayout -zz -r docs/tools/picture.py -rd gds=$(BUILD)/gds/sky130/pair_l.gds -rd png=docs/pair_l-sky130.png

clean:
	rm -rf $(BUILD)
