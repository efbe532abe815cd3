# ---------------------------------------------------------------------------
# Makefile  --  build, characterise and sign off the HV library
# ---------------------------------------------------------------------------
SHELL      := /bin/bash
PYTHON_BIN ?= python3
VENV       := .venv
PYTHON     := $(VENV)/bin/python
CONFIG     := signoff/hdr_hv.toml

CELLS      := hdr_inv_1 hdr_cdr_1 hdr_tap_1 hdr_fill_1 hdr_fill_2 hdr_fill_4
LOGIC      := hdr_inv_1 hdr_cdr_1
TYPICAL    := typ_3p30V_25C

# kit location, given by the machine
ifeq ($(strip $(PDK_ROOT)),)
ifneq ($(filter-out clean pending,$(or $(MAKECMDGOALS),all)),)
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
endif
export PDK_ROOT
export PDK := ihp-sg13g2

# step timer, printed as "time STEP: N s"
TIMED = TIMEFORMAT="time $@: %R s"; time

.PHONY: all setup cells lef extract lib verilog views sizing signoff pytest test pending clean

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
	$(TIMED) $(PYTHON) -m hedgedrail.cells --out build/gds $(CELLS)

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

# ---------------------------------------------------------------- studies
sizing: setup
	$(TIMED) $(PYTHON) -m hedgedrail.sizing --out reports

# ---------------------------------------------------------------- sign-off and tests
signoff: views
	$(TIMED) signoff run $(CONFIG)

pytest: views
	$(TIMED) $(PYTHON) -m pytest -q tests

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: views pytest pending
	TIMEFORMAT="time signoff: %R s"; time signoff run $(CONFIG)

clean:
	rm -rf build
