# garland-tiles: build every cell, then sign off every configuration

VENV = build/venv
PYTHON = $(VENV)/bin/python
CONFIGS = signoff/tiles.toml signoff/ota.toml signoff/vga.toml
STUDY = gt_pair gt_pair_inter gt_pair_side gt_mirror gt_mirror_inter gt_mirror_side \
	gt_ota_pair gt_ota_sources gt_ota_pcascodes gt_ota_sinks gt_ota_ncascodes gt_ota_sense
LADDERS = gt_vga_ladder gt_vga_divider
PAIRS = gt_vga_pairs gt_vga_pairs_side

MODEL = build/models/gt_ota_behavioural.osdi
VIEW = models/gt_ota_behavioural.va
SAMPLES = models/ota_samples.csv

.PHONY: all cells model samples signoff gradient extracted test clean

all: signoff

# Make the project's Python: the system's klayout where present, the rest from PyPI
$(VENV)/installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"
	touch $@

cells: $(VENV)/installed
	$(PYTHON) -m garland.build build

# Refit the OTA's behavioural view from the committed samples, refuse a committed view that differs, then compile it
model: $(MODEL)

$(MODEL): $(VIEW) $(SAMPLES) $(wildcard garland/metamodel/*.py) $(VENV)/installed
	$(PYTHON) -m garland.metamodel.verilog --table $(SAMPLES) --check $(VIEW)
	@mkdir -p $(@D)
	openvaf --target_cpu generic $(VIEW) -o $@

# Simulate three fixed rows of the committed samples again, and fail when the generator has drifted from them
samples: $(VENV)/installed
	$(PYTHON) -m garland.metamodel.sample --check 3

# Run every configuration whole, and fail when any of them fails
signoff: cells $(MODEL)
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

# Print the gradient study of the matched tiles, their pattern variants, and the VGA's ladders and pairs
gradient: cells
	@for cell in $(STUDY); do \
		$(PYTHON) -m garland.checks.gradient build/gds/$$cell.gds $$cell || exit 1; \
	done
	@for cell in $(PAIRS); do \
		$(PYTHON) -m garland.checks.gradient build/gds/$$cell.gds $$cell --tails ts tf || exit 1; \
	done
	@for cell in $(LADDERS); do \
		$(PYTHON) -m garland.checks.ladder_gradient build/gds/$$cell.gds $$cell || exit 1; \
	done

# Compare the extracted OTA's GBW at tt with gm over 2 pi C, C holding the extracted output wiring
extracted: $(VENV)/installed
	$(PYTHON) -m garland.studies.ota_point gbw --corner tt --extracted build/signoff/ota/netlists/gt_ota.spice --tolerance 0.15

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
