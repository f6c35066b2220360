PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG ?= config/sg13g2_lowvdd.toml
SIGNOFF := signoff/sg13g2_csm.toml

.PHONY: library verify benchmark test signoff check clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

library: $(VENV)/installed
	$(PY) -m togglecurrent --config $(CONFIG) library

verify: $(VENV)/installed
	$(PY) -m togglecurrent --config $(CONFIG) verify

benchmark: $(VENV)/installed
	$(PY) -m togglecurrent --config $(CONFIG) benchmark

test: $(VENV)/installed
	$(PY) -m pytest -q tests

signoff:
	signoff run $(SIGNOFF)

check: test library verify benchmark signoff

clean:
	rm -rf build
