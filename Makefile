KIT ?= sky130
KITS := sky130 sg13g2
VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS_sky130 := prim_diffpair prim_xcpair prim_precharge sa_latch
CELLS_sg13g2 :=

.PHONY: all setup layout schematics signoff test klayout-lvs clean

all: setup
	for kit in $(KITS); do $(MAKE) layout signoff KIT=$$kit || exit 1; done

$(PYTHON): pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $(PYTHON)

setup: $(PYTHON)

schematics: setup
ifneq ($(CELLS_$(KIT)),)
	$(PYTHON) -m farsen.render $(KIT) all --out build/$(KIT)/cells
endif

layout: schematics
ifneq ($(CELLS_$(KIT)),)
	$(PYTHON) -m farsen.layout $(KIT) $(CELLS_$(KIT))
else
	@echo "no $(KIT) cell is drawn yet"
endif

signoff:
	signoff run signoff/$(KIT).toml

test: setup
	$(PYTHON) -m pytest -q

klayout-lvs:
	@echo "no $(KIT) cell for the kit's KLayout LVS deck yet"; test "$(KIT)" != sg13g2 || test -z "$(CELLS_sg13g2)"

clean:
	rm -rf build spec
