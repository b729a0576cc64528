PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KIT := sky130A
export PDK ?= $(KIT)
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
SIZES := design/tripler.toml
CELLS := ring
SCHEMATICS := ring injector ref_buffer_three_phase
NETLISTS := $(SCHEMATICS:%=build/xschem/%.spice)

.PHONY: all views schematics layouts signoff test report report-pvt proof proof-variant q-check q-check-variant front-end mismatch sim-time relation clean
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

# xschem exits 1 with no netlist when HOME has no .xschem folder.
define netlist
	mkdir -p $(dir $@) "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl "source $(1); set top_is_subckt 1" \
		-o $(dir $@) -N $(notdir $@) $<
	test -s $@
endef

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc build/sizes.tcl
	$(call netlist,build/sizes.tcl)

build/xschem/ref_buffer_three_phase.spice: xschem/phase_driver.sch xschem/phase_driver.sym

# LAYOUTS
build/layout/%.tcl: $(SIZES) kadlocksizer/layout.py kadlocksizer/templates/%.tcl.j2 $(VENV)/.installed
	$(PY) -m kadlocksizer --kit $(KIT) layout $* --sizes $(SIZES) --out $@

build/layout/%.gds: build/layout/%.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > $*.magic.log 2>&1 < /dev/null
	test -s $@

schematics: $(NETLISTS)
layouts: $(CELLS:%=build/layout/%.gds)
views: schematics layouts

# TOOL REPORT
report: $(NETLISTS) $(VENV)/.installed
	$(PY) -m kadlocksizer evaluate

PVT_WORKERS ?= 6

report-pvt: $(NETLISTS) $(VENV)/.installed
	$(PY) -m kadlocksizer evaluate --corners-file signoff/tripler-pvt.limits.toml --corners all \
		--corner-workers $(PVT_WORKERS) --work build/tool_pvt --out runs/pvt

# TOOL PROOF
relation: $(VENV)/.installed
	$(PY) -m pytest -q tests/test_lockrange.py

proof: $(NETLISTS) $(VENV)/.installed
	$(PY) -m kadlocksizer proof

q-check: $(NETLISTS) $(VENV)/.installed
	$(PY) -m kadlocksizer q-check

# FRONT END UNDER MISMATCH
mismatch: $(NETLISTS) $(VENV)/.installed
	$(PY) -m kadlocksizer mismatch

# SIMULATION TIME
sim-time: $(NETLISTS) $(VENV)/.installed
	$(PY) -m kadlocksizer sim-time

# The variant and the limiting buffer's study have a clipper with its canceller on each node.
SINGLE_PHASE := ring clipper ref_buffer
VARIANT := tests/cases/variant_tripler.toml

build/variant/sizes.tcl: $(VARIANT) kadlocksizer/sizes.py $(VENV)/.installed
	$(PY) -m kadlocksizer sizes-tcl --sizes $(VARIANT) --out $@

build/variant/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc build/variant/sizes.tcl
	$(call netlist,build/variant/sizes.tcl)

# The planted tool faults run this proof without --keep-going, so that each stops at its first miss.
PROOF_VARIANT_FLAGS := --keep-going

proof-variant: $(SINGLE_PHASE:%=build/variant/%.spice) $(VENV)/.installed
	$(PY) -m kadlocksizer proof $(PROOF_VARIANT_FLAGS) --targets tests/cases/variant_targets.toml --netlist build/variant/ring.spice \
		--clipper-netlist build/variant/clipper.spice --stand-in --work build/proof_variant --out runs/variant

q-check-variant: $(SINGLE_PHASE:%=build/variant/%.spice) $(VENV)/.installed
	$(PY) -m kadlocksizer q-check --targets tests/cases/variant_targets.toml --netlist build/variant/ring.spice \
		--clipper-netlist build/variant/clipper.spice --stand-in --work build/q_check_variant --out runs/variant

# FRONT-END STUDY
FRONT_END := design/front_end_limiter.toml

build/front_end/sizes.tcl: $(FRONT_END) kadlocksizer/sizes.py $(VENV)/.installed
	$(PY) -m kadlocksizer sizes-tcl --sizes $(FRONT_END) --out $@

build/front_end/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc build/front_end/sizes.tcl
	$(call netlist,build/front_end/sizes.tcl)

front-end: $(SINGLE_PHASE:%=build/front_end/%.spice) $(VENV)/.installed
	$(PY) -m kadlocksizer evaluate --targets design/front_end_limiter_targets.toml --netlist build/front_end/ring.spice \
		--clipper-netlist build/front_end/clipper.spice --buffer-netlist build/front_end/ref_buffer.spice \
		--work build/front_end/tool --out runs/front_end

# SIGN-OFF
signoff: views
	signoff run signoff/tripler.toml

test: views $(SINGLE_PHASE:%=build/front_end/%.spice) $(VENV)/.installed
	$(PY) -m pytest -q
	signoff run signoff/tripler.toml

clean:
	rm -rf build
