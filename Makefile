KIT ?= sky130
KITS := sky130 sg13g2
VENV := build/venv
PYTHON := $(VENV)/bin/python
# draw a kit's cells only once designs/KIT holds their sizes
SIZES := $(wildcard designs/$(KIT)/*.toml)

.PHONY: all setup layout schematics signoff estimates test klayout-lvs clean

all: setup
	for kit in $(KITS); do $(MAKE) layout signoff KIT=$$kit || exit 1; done
	$(MAKE) estimates KIT=sky130

$(PYTHON): pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $(PYTHON)

setup: $(PYTHON)

schematics: setup
ifneq ($(SIZES),)
	$(PYTHON) -m farsen.render $(KIT) all --out build/$(KIT)/cells
endif

layout: schematics
ifneq ($(SIZES),)
	$(PYTHON) -m farsen.layout $(KIT) all
else
	@echo "no $(KIT) cell is drawn yet"
endif

signoff:
	signoff run signoff/$(KIT).toml

# the offset and fault-offset estimates against the samples of the last whole signoff run
estimates: setup
	$(PYTHON) -m farsen.analysis.agree build/signoff/$(KIT) --limits signoff/$(KIT).limits.toml

test: setup
	$(PYTHON) -m pytest -q

# check SG13G2 with the kit's own LVS deck, as signoff makes no LVS check there
klayout-lvs:
ifneq ($(KIT),sg13g2)
	$(error klayout-lvs serves KIT=sg13g2 only)
endif
ifeq ($(SIZES),)
	@echo "no sg13g2 cell is drawn yet, so the kit's KLayout LVS deck has nothing to run on"
else
	@echo "the run of the kit's KLayout LVS deck is not written yet"; exit 1
endif

clean:
	rm -rf build spec
