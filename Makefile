# ------------------------------------------------------------------------------------------
# Makefile - set-up, library build and tests for irna
# ------------------------------------------------------------------------------------------

PYTHON  ?= python3.11
VENV    := .venv
BIN     := $(VENV)/bin
JOBS    ?= $(shell env -u OMP_NUM_THREADS nproc)
CONFIG  ?= signoff/irna.toml
CI_CONFIG ?= signoff/irna-ci.toml
LIBRARY   := build/lib/tt/irna_sky130_fd_sc_hd__tt.lib

export OMP_NUM_THREADS := 1

.PHONY: setup lib test unit left-out

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# Main job: whole configured library at tt, signed off whole, then its run report
# (build/report.md: per cell the kit median, arcs, noise tables written and left out,
# playback and path errors, points and transients; the screen's states; each job's time;
# pin capacitance per edge beside the second method's and the kit's), and the stage
# reference cases with their sweep findings (build/stage-reference.md, build/stage-findings.md)
lib: setup
	$(BIN)/irna pending signoff/pending
	$(BIN)/irna characterise $(CONFIG) --jobs $(JOBS)
	signoff run $(CONFIG); status=$$?; \
	$(BIN)/python -m irna.report $(CONFIG) --output build/report.md || status=2; \
	$(BIN)/python -m irna.stage.report $(CONFIG) --output build/stage-reference.md \
		--findings build/stage-findings.md || status=2; \
	exit $$status

# Tests: unit tests, open items, CI sample built afresh, its properties, signed off whole
test: setup
	$(BIN)/python -m pytest -q
	$(BIN)/irna pending signoff/pending
	$(BIN)/irna characterise $(CI_CONFIG) --jobs $(JOBS)
	$(BIN)/python -m irna.prove.properties --lib $(LIBRARY) --results build/results/tt \
		--report build/findings.md
	signoff run $(CI_CONFIG); status=$$?; \
	for log in build/signoff/$(basename $(notdir $(CI_CONFIG)))/faults/*/build.log; do \
		[ -f "$$log" ] && echo "fault build $$(basename $$(dirname $$log)): $$(tail -n 1 $$log)"; \
	done; exit $$status

unit: setup
	$(BIN)/python -m pytest -q

# Study of the cells that signoff/pending leaves out, each netlist in build/left-out; not CI
left-out: setup
	$(BIN)/python -m irna.studies.left_out --jobs $(JOBS)
