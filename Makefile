PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KIT := sky130A
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
SIZES := design/tripler.toml
CELLS := ring

.PHONY: all views schematics layouts signoff test report clean
.PRECIOUS: build/layout/%.tcl

all: signoff

# PYTHON ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# SCHEMATIC NETLISTS
build/sizes.tcl: $(SIZES) kadlocksizer/sizes.py $(VENV)/.installed
	$(PY) -m kadlocksizer sizes-tcl --sizes $(SIZES) --out $@

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc build/sizes.tcl
	mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl "source build/sizes.tcl; set top_is_subckt 1" \
		-o build/xschem -N $*.spice $<
	test -s $@

# LAYOUTS
build/layout/%.tcl: $(SIZES) kadlocksizer/layout.py kadlocksizer/templates/%.tcl.j2 $(VENV)/.installed
	$(PY) -m kadlocksizer --kit $(KIT) layout $* --sizes $(SIZES) --out $@

build/layout/%.gds: build/layout/%.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > $*.magic.log 2>&1 < /dev/null
	test -s $@

schematics: $(CELLS:%=build/xschem/%.spice)
layouts: $(CELLS:%=build/layout/%.gds)
views: schematics layouts

# TOOL REPORT
report: build/xschem/ring.spice $(VENV)/.installed
	$(PY) -m kadlocksizer evaluate

# SIGN-OFF
signoff: views
	signoff run signoff/tripler.toml

test: views $(VENV)/.installed
	$(PY) -m pytest -q
	signoff run signoff/tripler.toml

clean:
	rm -rf build
