# axtrode: netlists -> benches -> layout -> sign-off -> extracted benches -> datasheet
#   make          the main job (CI-short corners; MODE=full for the datasheet sweep)
#   make test     the tests (pytest + every planted fault); what CI runs
SHELL   := /bin/bash
VENV    ?= .venv
PY      := $(VENV)/bin/python
MODE    ?= ci
STAMP   := $(VENV)/.installed

.PHONY: all doctor venv sizing benches layout signoff pex-benches check faults datasheet full test clean

all: doctor sizing benches layout signoff pex-benches datasheet check

$(STAMP): pyproject.toml
	@command -v python3 >/dev/null || { echo "axtrode: python3 is missing" >&2; exit 2; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

venv: $(STAMP)

doctor: $(STAMP)
	@$(PY) -m axtrode.doctor

sizing: doctor
	$(PY) -m axtrode.sizing

benches: doctor
	$(PY) -m axtrode.bench --mode $(MODE) --view schematic

layout: doctor
	$(PY) -m axtrode.layout

signoff: doctor
	$(PY) -m axtrode.signoff

pex-benches: doctor
	$(PY) -m axtrode.bench --mode $(MODE) --view extracted

check: $(STAMP)
	$(PY) -m axtrode.check --mode $(MODE)

faults: doctor
	$(PY) -m axtrode.faults

# the datasheet reports FAILs too, so it runs on the summary whatever check's verdict
datasheet: $(STAMP)
	@mkdir -p build
	-$(PY) -m axtrode.check --mode $(MODE) > build/check.txt
	$(PY) -m axtrode.datasheet --mode $(MODE)
	$(PY) -m axtrode.signoff.report --png

full:
	$(MAKE) all MODE=full

test: doctor
	$(PY) -m pytest -q
	$(PY) -m axtrode.faults

clean:
	rm -rf build
