# garland-tiles: build every cell, then sign off every configuration

VENV = build/venv
PYTHON = $(VENV)/bin/python
CONFIGS = signoff/tiles.toml

.PHONY: all cells signoff test clean

all: signoff

# Make the project's Python: the system's klayout where present, the rest from PyPI
$(VENV)/installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"
	touch $@

cells: $(VENV)/installed
	$(PYTHON) -m garland.build build

# Run every configuration whole, and fail when any of them fails
signoff: cells
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
