# bd33 build
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/bd33.toml

.PHONY: all cells extract test clean

all: cells extract

# Install the pinned packages once per change of pyproject.toml
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: $(VENV)/installed
	$(PY) -m blaze_divider.generate --out build --views .

extract: cells
	$(SIGNOFF) extract $(CONFIG)

test: extract
	$(PY) -m pytest -q
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
