PYTHON ?= python3
VENV = .venv

.PHONY: run test

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)

run: $(VENV)/bin/python
	$(VENV)/bin/python -m pip install -q .
	$(VENV)/bin/pare check tests/cases

test: $(VENV)/bin/python
	$(VENV)/bin/python -m pip install -q ".[test]"
	$(VENV)/bin/python -m pytest -q
