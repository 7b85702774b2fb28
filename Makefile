# axtrode: netlists -> benches -> layout -> sign-off -> extracted benches -> datasheet
#   make          the main job (CI-short corners; MODE=full for the datasheet sweep)
#   make test     the tests (pytest + every planted fault); what CI runs
SHELL   := /bin/bash
VENV    ?= .venv
PY      := $(VENV)/bin/python
MODE    ?= ci
STAMP   := $(VENV)/.installed

JOBS    ?= $(shell nproc)

.PHONY: all doctor venv sizing benches layout signoff pex-benches check faults datasheet full test flow-ci pytest-all clean characterize unmet release

# every measuring step runs even when an earlier one failed (a FAIL is reported, never hides the
# rest); the datasheet is written from whatever was measured; then check's one-screen summary and,
# last, the unmet list (axtrode/unmet.py). The verdict is the list's gate: every failure recorded
# in spec/unmet.yaml and no stale record (the planted faults are not run here: `make test`)
all: doctor
	@rc=0; $(MAKE) --no-print-directory sizing || exit 1; \
	for t in benches layout signoff pex-benches datasheet; do $(MAKE) --no-print-directory $$t || rc=1; done; \
	$(PY) -m axtrode.check --mode $(MODE) --brief; \
	$(PY) -m axtrode.unmet --mode $(MODE) --gate || rc=1; exit $$rc

# the one list of what is not met (figures, the brief's demands, rows out of reach), from the
# last results; --gate: fail on a failure spec/unmet.yaml does not record, or a stale record
unmet: $(STAMP)
	$(PY) -m axtrode.unmet --mode $(MODE) --gate

# tag VERSION only while the unmet list (build/unmet.json, from the last make test) holds nothing
# but rows recorded out of reach
release: $(STAMP)
	@[ -n "$(VERSION)" ] || { echo "make release: give the tag, e.g. make release VERSION=v1.0" >&2; exit 2; }
	$(PY) -m axtrode.release $(VERSION)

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

SIGNOFF_ARGS ?=
signoff: doctor
	$(PY) -m axtrode.signoff $(SIGNOFF_ARGS)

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
	$(PY) -m axtrode.signoff.report --png
	$(PY) -m axtrode.datasheet --mode $(MODE)

full:
	$(MAKE) all MODE=full

# not in CI: full corner set x both views + full Monte Carlo, one job per (bench, view, corner),
# JOBS in parallel, every ngspice run cached by content (build/cache/): resumable, and a rerun
# with nothing changed simulates nothing. Needs the extracted netlists of `make` (build/pex/).
characterize: doctor
	$(PY) -m axtrode.characterize --jobs $(JOBS)
	$(PY) -m axtrode.datasheet --mode $(MODE)

# CI: unit tests, then the short form of the whole flow on both views held against the table
# (`check` prints every figure), then every planted fault, and last the unmet list: the target
# fails on any FAIL or unmeasured figure, unbuilt demand or uncaught brief fault that
# spec/unmet.yaml does not record, on a stale record, and on any planted fault not caught. Each
# step runs even when an earlier one failed, so a failing row never hides a fault that is no
# longer caught; the target fails if any step failed. Tests marked `pipeline` repeat what the flow itself runs and
# asserts (benches measure, blocks sign off), so CI leaves them to the flow: `make pytest-all` runs them.
# AXTRODE_INFO=0: the datasheet-only benches (benchlib/info.py) are skipped, CI writes no datasheet.
# Streams, all from the start (README "What the flow costs"): the chain layout (one process) ->
# sign-off -> extracted benches at normal priority, since nothing else can shorten it; beside it at
# nice $(FILL_NICE), filling every core the chain leaves idle, the unit tests and the schematic
# benches (neither reads build/layout or build/pex: the unit tests build under build/pytest), and
# once the layout is there the planted faults (their own copies under build/faults/). The chain's
# sign-off takes the blocks only: the unit tests sign off the kit cells (tests/test_layout_signoff.py,
# the same tools and counts), once. Each stream prints its end (`[make test +MM:SS] ... (N CPU-min)`:
# the CPU time bash's `times` counts for the printing shell: a side stream's own; on the chain's lines
# cumulative, with each side stream that has ended by then) and its log after the chain;
# the README reads them.
FILL_NICE ?= 5
test: doctor
	@rc=0; mkdir -p build; ts() { local f=build/.times.$$BASHPID; times > $$f; printf '[make test +%02d:%02d] %s (%s)\n' $$((SECONDS / 60)) $$((SECONDS % 60)) "$$*" \
	  "$$(awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($$i, a, "m"); n += a[1] * 60 + a[2] } printf "%.1f CPU-min", n / 60 }' $$f)"; }; \
	ts "on $$(nproc) core(s): layout -> sign-off -> extracted benches; beside: unit tests, schematic benches, planted faults"; \
	( AXTRODE_BUILD=$(CURDIR)/build/pytest nice -n $(FILL_NICE) $(PY) -m pytest -q -m "not pipeline" --durations=15 > build/pytest.log 2>&1; \
	  r=$$?; ts "unit tests done"; exit $$r ) & ppid=$$!; \
	( AXTRODE_INFO=0 nice -n $(FILL_NICE) $(MAKE) --no-print-directory benches > build/benches.log 2>&1; \
	  r=$$?; ts "schematic benches done"; exit $$r ) & bpid=$$!; \
	$(MAKE) --no-print-directory layout > build/layout.log 2>&1 || rc=1; ts "layout done"; cat build/layout.log; \
	( nice -n $(FILL_NICE) $(PY) -m axtrode.faults > build/faults.log 2>&1; r=$$?; ts "planted faults done"; exit $$r ) & fpid=$$!; \
	for t in signoff pex-benches; do AXTRODE_INFO=0 $(MAKE) --no-print-directory $$t SIGNOFF_ARGS=--blocks || rc=1; ts "$$t done"; done; \
	wait $$bpid || rc=1; cat build/benches.log; \
	$(PY) -m axtrode.check --mode $(MODE) | tee build/check.txt; \
	wait $$ppid || rc=1; cat build/pytest.log; \
	wait $$fpid || rc=1; cat build/faults.log; \
	ts "end"; $(PY) -m axtrode.unmet --mode $(MODE) --gate --require-faults || rc=1; \
	echo "make test: $$([ $$rc -eq 0 ] && echo PASSED || echo FAILED)"; exit $$rc

# the main job's measuring steps, without the datasheet; every step runs, failures collected
flow-ci: doctor
	@rc=0; for t in benches layout signoff pex-benches; do $(MAKE) --no-print-directory $$t || rc=1; done; exit $$rc

pytest-all: doctor
	$(PY) -m pytest -q

clean:
	rm -rf build
