# ---------------------------------------------------------------------------
# Makefile  --  build, characterise and sign off the HV library
# ---------------------------------------------------------------------------
SHELL      := /bin/bash
PYTHON_BIN ?= python3
VENV       := .venv
PYTHON     := $(VENV)/bin/python
CONFIG     := signoff/hdr_hv.toml
MARGIN     := signoff/hdr_hv_margin.toml
SLICE      := signoff/hdr_slice.toml

LOGIC      := hdr_inv_1 hdr_cdr_1 hdr_csr_1 hdr_rsnor_1 hdr_rep_1 hdr_s2dr_1 \
              hdr_and2_1 hdr_or2_1 hdr_ao21_1 hdr_oa21_1 \
              hdr_buf_1 hdr_buf_4 hdr_tiehi_1 hdr_tielo_1
CELLS      := $(LOGIC) hdr_tap_1 hdr_fill_1 hdr_fill_2 hdr_fill_4
TYPICAL    := typ_3p30V_25C

# Count the test workers with nproc, which honours taskset; pytest's -n auto
# counts every core of the machine once psutil is installed.
JOBS       := $(shell nproc)

# kit location, given by the machine
ifeq ($(strip $(PDK_ROOT)),)
ifneq ($(filter-out clean pending synth synth-files icarus,$(or $(MAKECMDGOALS),all)),)
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
endif
export PDK_ROOT
export PDK := ihp-sg13g2

# flow folder, whose ihp-sg13g2 platform gives KLayout its layer map
ifeq ($(strip $(FLOW_HOME)),)
ifneq ($(filter row slice slice-loads signoff test all,$(or $(MAKECMDGOALS),all)),)
$(error FLOW_HOME is not set; point it at the folder that holds platforms/ihp-sg13g2)
endif
endif
export FLOW_HOME

# step timer, printed as "time STEP: N s"
TIMED = TIMEFORMAT="time $@: %R s"; time

.PHONY: all setup cells lef extract lib verilog views row slice slice-loads slice-picture sizing seu-spacing seu-check \
        seu-reports s2dr-hazard synth synth-files icarus signoff pytest test pending clean

all: signoff

# ---------------------------------------------------------------- environment
setup: $(VENV)/.stamp

$(VENV)/.stamp: requirements.txt
	@$(PYTHON_BIN) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
	  { echo "setup: $(PYTHON_BIN) is older than Python 3.11, which the build needs (tomllib)" >&2; exit 1; }
	$(TIMED) { $(PYTHON_BIN) -m venv $(VENV) && \
	  $(PYTHON) -m pip install --quiet --no-input --disable-pip-version-check -r requirements.txt; }
	touch $@

# ---------------------------------------------------------------- layout
cells: setup
	$(TIMED) $(PYTHON) -m hedgedrail.layout.cells --out build/gds $(CELLS)

lef: cells
	$(TIMED) $(PYTHON) -m hedgedrail.views.lef --gds build/gds --out build/lef $(CELLS)

# ---------------------------------------------------------------- extraction and views
extract: cells lef
	mkdir -p build/extracted
	$(TIMED) signoff extract $(CONFIG) $(LOGIC)

lib: extract
	$(TIMED) $(PYTHON) -m hedgedrail.characterise --netlists build/extracted --out build/lib $(CELLS)

verilog: lib
	$(TIMED) $(PYTHON) -m hedgedrail.views.verilog --lib build/lib/hdr_hv_$(TYPICAL).lib --out build/verilog $(CELLS)

views: lef lib verilog

# ---------------------------------------------------------------- routing trial
row: lef
	mkdir -p build/row
	$(TIMED) { $(PYTHON) -m hedgedrail.block.row --library $(CONFIG) --lef build/lef --out build/row/row.v --cells $(CELLS) && \
	  set -o pipefail && ROW_LEF=build/lef openroad -exit -no_init flow/row.tcl | tee build/row/openroad.log && \
	  $(PYTHON) -m hedgedrail.block.gds --gds build/gds --lef build/lef --out build/row/row.gds; }

# ---------------------------------------------------------------- demonstrator slice
# The slice's netlist and schematic come from the stdRS netlist; the
# committed schematic and LEF are compared with these by sign-off (rebuilt).
slice: synth cells lef
	mkdir -p build/slice
	$(TIMED) { $(PYTHON) -m hedgedrail.block.slice --stdrs build/synth/pipeline_stage_stdrs.v \
	    --verilog build/slice/hdr_slice.v --schematic build/slice/hdr_slice.spice && \
	  set -o pipefail && openroad -exit -no_init flow/slice.tcl | tee build/slice/openroad.log && \
	  $(PYTHON) -m hedgedrail.block.gds --def build/slice/hdr_slice.def --out build/slice/hdr_slice.gds; }

# rewrites the committed picture of the routed slice in doc/
slice-picture: slice
	$(PYTHON) -m hedgedrail.block.picture --gds build/slice/hdr_slice.gds --out doc/slice.png

# rail-pair loads of the routed slice, wire capacitance from its extraction
slice-loads: slice lib
	mkdir -p build/extracted
	$(TIMED) { signoff extract $(SLICE) hdr_slice && \
	  $(PYTHON) -m hedgedrail.block.railpairs --netlist build/slice/hdr_slice.v \
	    --extracted build/extracted/hdr_slice.spice --liberty lib/hdr_hv_$(TYPICAL).lib; }

# ---------------------------------------------------------------- studies
sizing: setup
	$(TIMED) { $(PYTHON) -m hedgedrail.sizing --out reports && $(PYTHON) -m hedgedrail.sizing.margin --out reports; }

# ---------------------------------------------------------------- upset study
# The strike study itself runs only inside sign-off (benches seu_*).
SEU_CELLS  := hdr_cdr_1 hdr_csr_1 hdr_rep_1
SIGNOFF_RUN := build/signoff/hdr_hv/spec

seu-spacing: cells
	$(TIMED) $(PYTHON) -m hedgedrail.upset.layout --gds build/gds --schematics cells --out reports/seu_spacing.csv $(SEU_CELLS)

# dr_hold at the typical corner on the extracted hdr_cdr_1, against the
# committed report; the fault keeper_weak runs it on its copy
seu-check:
	$(TIMED) $(PYTHON) -m hedgedrail.upset run hdr_cdr_1 --cases dr_hold --corner $(TYPICAL) \
	  --out build/seu-check --against reports/seu_$(TYPICAL).csv

# copies the strike tables of the last sign-off run into reports/
seu-reports:
	$(PYTHON) -m hedgedrail.upset collect --run $(SIGNOFF_RUN) --reports reports

# ---------------------------------------------------------------- converter hazard
# The crossing gap of hdr_s2dr_1 in the last sign-off run's both-high bench,
# against the Liberty delays at the same point, at both library corners
S2DR_CORNERS := typ_3p30V_25C slow_3p00V_125C

s2dr-hazard:
	$(TIMED) for corner in $(S2DR_CORNERS); do \
	  $(PYTHON) -m hedgedrail.characterise.hazard --values $(SIGNOFF_RUN)/values.csv \
	    --liberty lib/hdr_hv_$$corner.lib --corner $$corner || exit 1; done

# ---------------------------------------------------------------- controller synthesis
GRAPH      := tests/cases/pipeline_stage
SYNTH      := $(PYTHON) -m hedgedrail.synth

# checks the committed state graph, covers and folded covers (reset at all 64
# codes), derives the covers afresh and writes both netlists with their fork
# measure
synth: setup
	$(TIMED) { $(SYNTH) check $(GRAPH).sg --covers $(GRAPH).covers --folded $(GRAPH).folded.covers && \
	  $(SYNTH) check $(GRAPH).sg && \
	  $(SYNTH) netlists $(GRAPH).sg --covers $(GRAPH).covers --folded $(GRAPH).folded.covers --out build/synth; }

# runs the stdRS netlist in Icarus with the cell models, fixed seeds and the
# directed run, each trace judged against the state graph
ICARUS_SEEDS := 1 2 3 4 5 6 7 8 9 10 11 12

icarus: synth
	$(TIMED) $(SYNTH) simulate --netlist build/synth/pipeline_stage_stdrs.v --models verilog \
	  --seeds $(ICARUS_SEEDS) --out build/icarus

# rewrites the committed state graph and covers from the signal transition graph
synth-files: setup
	$(SYNTH) expand $(GRAPH).g --out $(GRAPH).sg
	$(SYNTH) covers $(GRAPH).sg --out $(GRAPH).covers
	$(SYNTH) fold $(GRAPH).sg --covers $(GRAPH).covers --out $(GRAPH).folded.covers

# ---------------------------------------------------------------- sign-off and tests
signoff: views row slice
	$(TIMED) signoff run $(CONFIG)
	TIMEFORMAT="time signoff margin: %R s"; time signoff run $(MARGIN)
	TIMEFORMAT="time signoff slice: %R s"; time signoff run $(SLICE)

pytest: views
	$(TIMED) $(PYTHON) -m pytest -q -n $(JOBS) tests

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: views row synth icarus slice slice-loads pytest pending
	TIMEFORMAT="time signoff: %R s"; time signoff run $(CONFIG)
	$(PYTHON) -m hedgedrail.upset compare --run $(SIGNOFF_RUN) --reports reports
	$(MAKE) --no-print-directory s2dr-hazard
	TIMEFORMAT="time signoff margin: %R s"; time signoff run $(MARGIN)
	TIMEFORMAT="time signoff slice: %R s"; time signoff run $(SLICE)

clean:
	rm -rf build
