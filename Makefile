# ulu-span: each target sets up what it needs on a fresh machine (the Python venv and its pinned packages).
#   make run    the whole amplifier at tt (schematic, typical models): production trim on the transistors,
#               the trimmed code, S21, S11 and NF over the band, and doc/s21_tt.png (S21 at codes 0,
#               trimmed and 15)
#   make crossings  each block's shortest bench once at the crossings of the specification's ranges
#               (outside CI), written to doc/crossings.md
#   make test   what CI runs: pytest, then `signoff run` on each configuration in signoff/, then the
#               pending list (signoff/pending)
PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test pytest signoff crossings venv clean

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.installed

run: venv
	$(PY) benches/trimmed.py --report --plot doc/s21_tt.png

crossings: venv
	$(PY) crossings/run.py

pytest: venv
	$(PY) -m pytest -q tests

signoff: venv
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=$$?; \
	done; \
	echo "== signoff/pending (rows not met yet, each with its reason)"; \
	cat signoff/pending; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
