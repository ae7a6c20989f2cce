# kedgesense build and test.
#   make        gm/ID tables (ngspice, into build/gmid/) and the first-cut sizing (build/sizing.txt)
#   make test   the sizing tests (pytest) and the sign-off run of every row
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kedgesense.toml

.PHONY: all deps tables sizing test pytest signoff pending clean

all: sizing

# Python packages the project imports; apt packages are installed by .ci/run.
deps: build/.deps
build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

tables: build/gmid/.done
build/gmid/.done: build/.deps sizing/gmid.py
	$(PYTHON) -m sizing.gmid
	@touch $@

sizing: tables
	$(PYTHON) -m sizing.size | tee build/sizing.txt

pytest: build/.deps tables
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
