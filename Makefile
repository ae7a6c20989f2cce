# kedgesense build and test.
#   make            gm/ID tables (ngspice, into build/gmid/), the sizing (build/sizing.txt) and the
#                   drawn OTA's GDS (build/gds/kedge_ota.gds)
#   make test       the Python tests (pytest: the sizing's and the model extraction's) and the sign-off
#                   run of every configuration in signoff/, whose DRC is the kit's KLayout deck
#   make crossings  once, outside CI: each block's shortest bench at the crossings of the
#                   specification's ranges that the locked corners do not hold, by signoff sim on
#                   crossings/kedgesense.toml (the tool's own output in build/crossings.txt)
#   make mismatch   once, outside CI: the gain bench over 30 fixed seeds at tt (build/mismatch.txt)
#   make curves RUN="FOLDER ..." COMMIT=C      the datasheet's plots (docs/curve_*.png) from run
#                   folders (--out folders of signoff sim or signoff run) made at commit C
#   make datasheet VALUES="FOLDER/spec/values.csv ..." COMMIT=C   the datasheet's table of figures
#   make rtl        the control logic compiled for ngspice's d_cosim (build/kedge_ctrl.vvp), which
#                   the function bench runs
#   make model-vs-sizing  the model bench at ss_hot, its block figures beside build/sizing.txt's
#                   (build/model_vs_sizing.txt; the reasons for the flagged ones: model/README.md)
#   make model-params     the model bench at tt; its parameter file becomes model/params_tt.txt
# a failed command before a tee fails its target
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kedgesense.toml
# every configuration in signoff/ (the locked limits files are included by them, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS := build/gds/kedge_ota.gds

.PHONY: all deps tables sizing gds rtl test pytest signoff pending crossings mismatch curves datasheet model-vs-sizing model-params clean

all: sizing gds rtl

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

# The drawn OTA: a gdstk script writes the GDS (never committed)
gds: $(GDS)
$(GDS): layout/kedge_ota.py build/.deps
	@mkdir -p $(dir $@)
	$(PYTHON) layout/kedge_ota.py $@

# The control logic for the function bench's d_cosim (Icarus); the logic benches compile their own
rtl: build/kedge_ctrl.vvp
build/kedge_ctrl.vvp: rtl/kedge_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

pytest: build/.deps tables
	$(PYTHON) -m pytest -q tests

# every configuration, each to its own folder; a failed one fails the target after all have run
# signoff shares its workers among the planted faults' reruns, and each fault runs its corners on
# its share: with 8 workers the four faults of kedgesense.toml got two each, and the supply fault's
# six corners ran in three rounds (faults 833 s of a 1879 s run, commit 585b6d2). 24 workers give
# each fault its six corners at once; every run is one ngspice thread, so the machine's cores are
# shared by all of them (a run then takes longer, the whole less).
SIGNOFF_JOBS ?= 24
signoff: gds rtl
	@st=0; for c in $(CONFIGS); do echo "==== $(SIGNOFF) run $$c -j $(SIGNOFF_JOBS)"; $(SIGNOFF) run $$c -j $(SIGNOFF_JOBS) || st=1; done; exit $$st

test: pytest signoff

pending:
	@cat signoff/pending

mismatch: build/.deps gds
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) gain --corner tt --samples 30 --out build/mismatch -j 2 2>&1 | tee build/mismatch.txt

# each block's shortest bench at each crossing, one signoff sim run each into its own folder; make's
# output sync keeps each run's lines together in the record, and a failed run fails the target
# after the others have run
CROSSING_CONFIG := crossings/kedgesense.toml
CROSSINGS := x_ss_bcs_hot x_ss_bcs_cold x_ff_wcs_cold ff_hot_wcs x_ss_hv_cold x_ss_hv_hot x_ff_lv_cold
CROSSING_BENCHES := noc adc loop gain settle supply
CROSSING_JOBS ?= 2
crossings: build/.deps gds
	rm -rf build/crossings build/crossings.txt
	@mkdir -p build/crossings
	{ echo "crossings at commit $$(git describe --always --dirty)"; \
	  $(MAKE) --no-print-directory -k -O -j $(CROSSING_JOBS) \
	    $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(c)/$(b))); } 2>&1 | tee build/crossings.txt

build/crossings/%:
	$(SIGNOFF) sim $(CROSSING_CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --out $@ -j 1

# The datasheet (docs/datasheet.md): its curves from the runs' folders and the sizing, and its
# table from the runs' spec/values.csv; both generators stop on a missing file or an unparsed line
curves: build/.deps sizing
	@test -n "$(RUN)" -a -n "$(COMMIT)" || { echo "usage: make curves RUN='FOLDER ...' COMMIT=C"; exit 1; }
	$(PYTHON) docs/curves.py --commit $(COMMIT) --sizing build/sizing.txt $(RUN)

datasheet:
	@test -n "$(VALUES)" -a -n "$(COMMIT)" || { echo "usage: make datasheet VALUES='FILE ...' COMMIT=C"; exit 1; }
	$(PYTHON) docs/mkdatasheet.py --write docs/datasheet.md $(foreach v,$(VALUES),$(v) $(COMMIT))
# The real-number model beside the sizing, and its committed tt parameters
model-vs-sizing: build/.deps gds
	@test -f build/sizing.txt || { echo "build/sizing.txt is missing: run make sizing first"; exit 1; }
	$(SIGNOFF) sim $(CONFIG) model --corner ss_hot --out build/model_ss_hot -j 1 2>&1 | tee build/model_ss_hot.txt
	$(PYTHON) -m model.vs_sizing build/model_ss_hot/spec/model/ss_hot/command.log build/sizing.txt | tee build/model_vs_sizing.txt

model-params: build/.deps gds
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model_tt -j 1 2>&1 | tee build/model_tt.txt
	sed '1s/$$/, copied here by make model-params/' build/model_tt/spec/model/tt/params.txt > model/params_tt.txt

clean:
	rm -rf build spec
