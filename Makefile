# Set-up, the CI sample and the tests. The README names the two commands to use.

PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
CONFIG ?= configs/ci.toml

.PHONY: sample test check-wrapper check-charged check-duty signoff clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet --editable '.[test]'
	touch $@

sample: $(VENV)/installed
	$(PY) -m ilex fresh --config $(CONFIG)
	$(PY) -m ilex ageing --config $(CONFIG)

test: $(VENV)/installed
	$(PY) -m pytest -q

check-wrapper: $(VENV)/installed
	$(PY) -m ilex check-wrapper --config $(CONFIG)

check-charged: $(VENV)/installed
	$(PY) -m ilex check-charged --config $(CONFIG)

check-duty: $(VENV)/installed
	$(PY) -m ilex check-duty --config $(CONFIG)

signoff: sample
	signoff run signoff/sample-fresh.toml

clean:
	rm -rf build
