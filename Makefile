# frost-trip: 3.3 V thick-oxide standard cells for IHP SG13G2.
#   make          build and sign off the library (layout, drc, abut, lvs, pex, views)
#   make test     run the test suite (what CI runs)
#   make grade LAB=1 STUDENT=path/to/hv_inv_x1.py    grade a student's layout script
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

VENV    := .venv
PY      := $(VENV)/bin/python
RUN     ?= run
JOBS    ?= $(shell nproc)
CELLS   := hv_inv_x1
LIBNAME := frost_hv_tt_3p3V_27C
LEF     := views/frost_hv.lef
LIB     := views/$(LIBNAME).lib
VLOG    := views/frost_hv.v
TECH    := $(wildcard tech/*.py)
MAKEFLAGS += -j$(JOBS)

.PHONY: all setup layout drc abut lvs pex lef lib verilog views signoff test grade clean
.DELETE_ON_ERROR:

all: signoff views

setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# --- layout: GDS into the run folder (never committed)
layout: $(CELLS:%=$(RUN)/gds/%.gds)
$(RUN)/gds/%.gds: cells/%/*.py $(TECH) | setup
	@mkdir -p $(@D)
	$(PY) cells/$*/$*.py $@

# --- sign-off: each step writes RUN/<step>/<cell>/summary.txt and fails on a miss
drc: $(CELLS:%=$(RUN)/drc/%/summary.txt)
$(RUN)/drc/%/summary.txt: $(RUN)/gds/%.gds
	$(PY) -m signoff.drc $< $* $(@D)

abut: $(CELLS:%=$(RUN)/abut/%/summary.txt)
$(RUN)/abut/%/summary.txt: $(RUN)/gds/%.gds
	@mkdir -p $(RUN)/abut
	$(PY) -m signoff.abut $< $* $(RUN)/abut/$*_abut.gds
	$(PY) -m signoff.drc $(RUN)/abut/$*_abut.gds $*_abut $(@D)

lvs: $(CELLS:%=$(RUN)/lvs/%/summary.txt)
$(RUN)/lvs/%/summary.txt: $(RUN)/gds/%.gds cells/%/*.cdl
	$(PY) -m signoff.lvs $< $* cells/$*/$*.cdl $(@D)

pex: $(CELLS:%=$(RUN)/pex/%/summary.txt)
$(RUN)/pex/%/summary.txt: $(RUN)/gds/%.gds cells/%/*.cdl
	$(PY) -m signoff.pex $< $* cells/$*/$*.cdl $(@D)

signoff: drc abut lvs pex

# --- views: small generated files, committed in views/
lef: $(LEF)
$(LEF): $(CELLS:%=$(RUN)/gds/%.gds) gen/lef.py
	$(PY) -m gen.lef $@ $(filter %.gds,$^)

lib: $(LIB)
$(LIB): $(CELLS:%=cells/%/*.cdl) $(wildcard char/*.py) | setup
	$(PY) -m char.liberty $@ $(RUN)/lib $(JOBS)

verilog: $(VLOG)
$(VLOG): $(LIB) gen/verilog.py
	$(PY) -m gen.verilog $@ $(LIB)

views: lef lib verilog

# --- tests and grading
test: setup
	$(PY) -m pytest -n $(JOBS) --dist load tests

grade: setup
	@test -n "$(STUDENT)" || { echo "usage: make grade LAB=1 STUDENT=path/to/script.py"; exit 2; }
	$(PY) -m pytest -p no:cacheprovider labs/lab$(or $(LAB),1)/grader --student=$(abspath $(STUDENT)) \
	    --run-dir=$(abspath $(RUN))/grade/lab$(or $(LAB),1)

clean:
	rm -rf $(RUN)
