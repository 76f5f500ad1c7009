# ---------------------------------------------------------------------------------------------
# Makefile: cell views, tests and sign-off of vosum
# ---------------------------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PY := .venv/bin/python
CELLS := BIAS TAP FILL FA_CSINK_X1

.PHONY: all venv gds reports sizing test pytest signoff pending clean

SOURCES := $(wildcard vosum/*.py vosum/views/*.py cells/*/*.py cells/*/*.cdl)

all: venv build/.cells

.venv/done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -e .
	touch $@

venv: .venv/done

# one build of every cell writes its GDS, its LEF in build/ and the committed LEF
build/.cells: $(SOURCES) .venv/done
	$(PY) -m vosum.build all $(CELLS)
	touch $@

gds: venv build/.cells

reports: venv
	$(PY) -m vosum.cases report

# sizing grid of FA_CSINK_X1 on its extracted wiring: outside CI, about 15 min on 8 cores
sizing: gds
	signoff extract signoff/vosum.toml FA_CSINK_X1
	$(PY) -m vosum.sizing FA_CSINK_X1 --out reports/sizing.md

pytest: venv
	$(PY) -m pytest -q tests

signoff: gds
	signoff run signoff/vosum.toml

pending:
	@echo "== signoff/pending: open items"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
