# ----------------------------------------------------------------------------
# Makefile   views, tests and sign-off of the tincap cells
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
PARAMS  := $(wildcard params/*.yaml)
SOURCES := $(wildcard tincap/*.py)

.PHONY: all views check test signoff lock clean line line-schematic noise stack tail-fault

all: views

# ============================================================================
# Environment
# ============================================================================

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ============================================================================
# Views
# ============================================================================

views: build/views.stamp

build/views.stamp: $(VENV)/installed $(PARAMS) $(SOURCES)
	$(PY) -m tincap.build --out build $(PARAMS)
	touch $@

# ============================================================================
# Tests and sign-off
# ============================================================================

check: views
	@status=0; \
	$(PY) -m tincap.checks build/gds $(PARAMS) || status=1; \
	$(PY) -m tincap.taps $(patsubst params/%.yaml,build/gds/%.gds,$(PARAMS)) || status=1; \
	exit $$status

test: views
	$(PY) -m pytest -q tests
	$(MAKE) --no-print-directory check
	$(MAKE) --no-print-directory signoff

signoff: views
	@status=0; signoff run signoff/tincap.toml || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# ============================================================================
# Delay-cell characterisation
# ============================================================================

# Line sweeps run on the extracted cell; the headroom deck reads schematic
# device names, so it runs on the schematic. JOBS ngspice runs at a time.
JOBS     ?= 7
POINTS   ?= 9
NOISE_AT ?= tt=1.2 ss_1v14_85c=1.14
CHAR     := $(PY) -m tincap.characterise
EXTRACTED = build/extracted/tincap_delay_cell.spice
SCHEMATIC = build/spice/tincap_delay_cell.spice build/spice/tincap_varbank.spice
DELAY_SETS = $(addprefix params/tincap_,$(addsuffix .yaml,delay_cell delay_tail delay_pair delay_loads varbank))

$(EXTRACTED): views
	signoff extract signoff/tincap.toml tincap_delay_cell

line: $(EXTRACTED)
	$(CHAR) line $(EXTRACTED) --out build/char/line --points $(POINTS) --jobs $(JOBS)

line-schematic: views
	$(CHAR) line $(SCHEMATIC) --out build/char/line_schematic --points $(POINTS) --jobs $(JOBS)

noise: $(EXTRACTED)
	$(CHAR) noise $(EXTRACTED) --out build/char/noise --at $(NOISE_AT)

stack: views
	$(CHAR) stack $(SCHEMATIC) --out build/char/stack --jobs $(JOBS)

# tail at twice its width, on a copy of the sources, swept on the schematic
tail-fault:
	rm -rf build/fault/tail_width && mkdir -p build/fault/tail_width
	git ls-files | grep -v '^tests/faults/' | rsync -a --files-from=- . build/fault/tail_width/
	patch -p1 -d build/fault/tail_width < tests/faults/tail_width.patch
	! cmp -s params/tincap_delay_tail.yaml build/fault/tail_width/params/tincap_delay_tail.yaml
	cd build/fault/tail_width && $(CURDIR)/$(PY) -m tincap.build --out build $(DELAY_SETS)
	$(CHAR) line build/fault/tail_width/build/spice/tincap_delay_cell.spice \
	    build/fault/tail_width/build/spice/tincap_varbank.spice \
	    --corners ff_1v26_m40c --out build/char/tail_fault --points $(POINTS) --jobs $(JOBS)

# the locked specification is copied, never edited
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
