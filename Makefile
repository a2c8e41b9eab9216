# ulu-span: each target sets up what it needs on a fresh machine (the Python venv and its pinned packages).
#   make run    the whole amplifier at tt (schematic, typical models): production trim on the transistors,
#               the trimmed code, S21, S11 and NF over the band, and doc/s21_tt.png (S21 at codes 0,
#               trimmed and 15)
#   make crossings  each block's shortest bench once at the crossings of the specification's ranges
#               (outside CI), written to doc/crossings.md
#   make curves  the datasheet's plots (doc/curves_*.png): S21 at codes 0, trimmed and 15, S11 and NF at the
#               trimmed code, K and mu at code 15, from the curves bench at the four corners (outside CI)
#   make model-records  the model at the four corners (outside CI): S21, NF and detector error by code,
#               IIP3 and P1dB over the band with transistor checks, written to doc/model_records.md
#   make touchstone  build/touchstone/ulu_span_CORNER.s2p, the two-port at the trimmed code of each corner,
#               from the same runs (never committed)
#   make gds    build/gds/ncap_core.gds and build/gds/lna_stage.gds from layout/ncap_core.py and
#               layout/lna_stage.py (never committed)
#   make netlist  build/netlist/ncap_core.spice: Magic's extraction of the NCAP cell (signoff extract) with
#               the DAC's parallel fingers merged, which the whole amplifier's benches simulate, and
#               build/netlist/lna_stage.spice, the gain stage's extraction as signoff writes it
#   make rules  layout/rules.py on both GDS files: LU.b and the spacing beside wide lines
#   make picture  doc/ncap_core_layout.png and doc/lna_stage_layout.png, pictures of the two layouts
#   make test   what CI runs: pytest, the GDS files and layout/rules.py on them, then `signoff run` on each
#               configuration in signoff/, then the pending list (signoff/pending)
PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS := build/gds/ncap_core.gds
NETLIST := build/netlist/ncap_core.spice
STAGE_GDS := build/gds/lna_stage.gds
STAGE_NETLIST := build/netlist/lna_stage.spice
RECORDS := build/records/curves.stamp

.PHONY: run test pytest signoff crossings venv clean gds netlist rules picture curves touchstone model-records

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.installed

run: venv
	$(PY) benches/trimmed.py --report --plot doc/s21_tt.png

crossings: venv
	$(PY) crossings/run.py

# The four corners run one after another, each about 5 min of transistor trim. records/run.py is left out of
# the stamp's sources, so a change to the plots does not rerun the corners.
$(RECORDS): $(NETLIST) $(STAGE_NETLIST) $(VENV)/.installed records/ulu_span_records.toml signoff/ulu_span.toml \
		benches/curves.py benches/trimmed.py benches/stability.py model/trim.py $(wildcard rfsim/*.py) \
		$(wildcard blocks/*.sp) $(wildcard benches/*.sp)
	$(PY) records/run.py simulate
	touch $@

curves: venv gds netlist $(RECORDS)
	$(PY) records/run.py plot

touchstone: venv gds netlist $(RECORDS)
	$(PY) records/run.py touchstone

model-records: venv gds netlist
	$(PY) records/model.py

$(GDS): layout/ncap_core.py layout/ncap_dac.py $(VENV)/.installed
	$(PY) layout/ncap_core.py $@

$(STAGE_GDS): layout/lna_stage.py layout/ncap_dac.py $(VENV)/.installed
	$(PY) layout/lna_stage.py $@

gds: $(GDS) $(STAGE_GDS)

$(NETLIST): $(GDS) blocks/ncap_core.sp layout/merge_fingers.py
	signoff extract signoff/ncap_core.toml ncap_core
	@mkdir -p $(dir $@)
	$(PY) layout/merge_fingers.py build/extracted/ncap_core.spice $@

# The stage has no MOS fingers to merge, so its extraction is copied unchanged.
$(STAGE_NETLIST): $(STAGE_GDS) blocks/lna_stage.sp
	signoff extract signoff/lna_stage.toml lna_stage
	@mkdir -p $(dir $@)
	cp build/extracted/lna_stage.spice $@

netlist: $(NETLIST) $(STAGE_NETLIST)

rules: $(GDS) $(STAGE_GDS)
	$(PY) layout/rules.py $(GDS)
	$(PY) layout/rules.py $(STAGE_GDS)

picture: $(GDS) $(STAGE_GDS)
	$(PY) layout/picture.py $(GDS) doc/ncap_core_layout.png
	$(PY) layout/picture.py $(STAGE_GDS) doc/lna_stage_layout.png 1200 700

pytest: venv
	$(PY) -m pytest -q tests

signoff: venv gds netlist
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=$$?; \
	done; \
	echo "== signoff/pending (rows not met yet, each with its reason)"; \
	cat signoff/pending; \
	exit $$status

test: pytest rules signoff

clean:
	rm -rf build
