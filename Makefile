# bd33 build
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/bd33.toml
LIBRARY := bd33

# Each step leaves a stamp, so that make test after make builds nothing again
SOURCES := $(shell find src -name '*.py') pyproject.toml
CELLS_DONE := build/cells.done
STUDY_DONE := build/steps/cells.done
EXTRACT_DONE := build/extract.done
LIB_TYP := build/views/lib/$(LIBRARY)_typ_3p30V_25C.lib
LIB_SLOW := build/views/lib/$(LIBRARY)_slow_3p00V_125C.lib
VERILOG := build/views/verilog/$(LIBRARY).v
BLOCK_DONE := build/block.done
BLOCK_SOURCES := $(wildcard flow/prescaler45/*) lef/$(LIBRARY).lef lef/$(LIBRARY)_site.lef lib/$(LIBRARY)_typ_3p30V_25C.lib
CHARACTERISE := $(PY) -m blaze_divider.characterise --lef build/views/lef/$(LIBRARY).lef

.PHONY: all cells study-cells steps-views steps-draw extract liberty-typ liberty-slow verilog block views views-models test report qcrit-all sizing sizing-clock clean

all: cells study-cells extract liberty-typ liberty-slow verilog block

# Install the pinned packages once per change of pyproject.toml
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: $(CELLS_DONE)

$(CELLS_DONE): $(VENV)/installed $(SOURCES)
	$(PY) -m blaze_divider.generate --out build --views build/views
	touch $@

# Draw the step study's cells apart from the library; they never enter lef/, lib/ or verilog/
study-cells: $(STUDY_DONE)

$(STUDY_DONE): $(VENV)/installed $(SOURCES)
	$(PY) -m blaze_divider.generate --set study --out build/steps --views build/steps/views
	touch $@

# Copy the study cells' schematics into the tree for a commit
steps-views: $(STUDY_DONE)
	mkdir -p spice/steps
	cp build/steps/views/spice/*.spice spice/steps/

# Draw all 24 step combinations and run signoff's drc and lvs on them
steps-draw: $(VENV)/installed
	$(PY) -m blaze_divider.generate --set combos --out build/combos --views build/combos/views
	$(PY) -m blaze_divider.steps_config --set combos --folder build/combos --out build/combos/bd33_steps.toml
	$(SIGNOFF) run build/combos/bd33_steps.toml --only drc,lvs

# Extract the committed schematics' cells, which signoff matches against the layouts
extract: $(EXTRACT_DONE)

$(EXTRACT_DONE): $(CELLS_DONE) $(CONFIG) $(wildcard spice/*.spice)
	$(SIGNOFF) extract $(CONFIG)
	touch $@

# Characterise the extracted cells at each corner; each run folder is build/characterise/CORNER
liberty-typ: $(LIB_TYP)

$(LIB_TYP): $(EXTRACT_DONE)
	$(CHARACTERISE) --corner typ --out $@

liberty-slow: $(LIB_SLOW)

$(LIB_SLOW): $(EXTRACT_DONE)
	$(CHARACTERISE) --corner slow --out $@

# Write the Verilog models with the delays of the typical Liberty file
verilog: $(VERILOG)

$(VERILOG): $(LIB_TYP)
	$(PY) -m blaze_divider.views.verilog --lib $< --out $@

# Place and route prescaler45 in build/block with the committed LEF and Liberty and the built GDS
block: $(BLOCK_DONE)

$(BLOCK_DONE): $(CELLS_DONE) $(BLOCK_SOURCES)
	flow/prescaler45/run.sh
	touch $@

# Copy the built views into the tree for a commit; the models follow once the schematics are in
views: $(CELLS_DONE)
	cp build/views/spice/*.spice spice/
	cp build/views/lef/$(LIBRARY).lef build/views/lef/$(LIBRARY)_site.lef lef/

views-models: $(LIB_TYP) $(LIB_SLOW) $(VERILOG)
	mkdir -p lib
	cp $(LIB_TYP) $(LIB_SLOW) lib/
	cp $(VERILOG) verilog/

test: $(EXTRACT_DONE) $(LIB_TYP) $(LIB_SLOW) $(VERILOG) $(BLOCK_DONE)
	$(PY) -m pytest -q
	$(SIGNOFF) run $(CONFIG)

# Write doc/qcrit.rst from the figures and CSVs of the last signoff run; it simulates nothing
report:
	$(PY) -m blaze_divider.report

# Strike the open latch's nodes too, at both corners, outside signoff; writes doc/qcrit_open.rst
# Then run the phase-slip bench with both pulses at both corners, with the clock nets struck across
# each phase of the regular clock too; writes doc/phase_slip.rst
qcrit-all: $(EXTRACT_DONE)
	mkdir -p build/qcrit-all
	cat build/extracted/bd33_div2*_1.spice > build/qcrit-all/cells.spice
	for corner in typ slow; do \
	  $(PY) -m blaze_divider.qcrit.bench --all --own --corner $$corner --corners 1 \
	    --netlist build/qcrit-all/cells.spice --dir build/qcrit-all/$$corner || exit 1; \
	done
	$(PY) -m blaze_divider.report --open build/qcrit-all --out doc/qcrit_open.rst
	for corner in typ slow; do \
	  $(PY) -m blaze_divider.slip.bench --pulses study,dexp --phases --own --corner $$corner --corners 1 \
	    --netlist build/qcrit-all/cells.spice --dir build/qcrit-all/slip/$$corner || exit 1; \
	done
	$(PY) -m blaze_divider.report --slip build/qcrit-all/slip --out doc/phase_slip.rst

# Sizing sweep of the hardening steps on the schematics, then of the clock buffer; writes
# doc/sizing.rst and doc/clock_buffer.rst
sizing: $(VENV)/installed
	$(PY) -m blaze_divider.qcrit.sweep
	$(PY) -m blaze_divider.slip.sweep

# Clock-buffer sweep alone; writes doc/clock_buffer.rst
sizing-clock: $(VENV)/installed
	$(PY) -m blaze_divider.slip.sweep

clean:
	rm -rf build
