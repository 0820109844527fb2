# ----------------------------------------------------------------------------
# Makefile   views, tests and sign-off of the tincap cells
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
PARAMS  := $(wildcard params/*.yaml)
SOURCES := $(wildcard tincap/*.py)

.PHONY: all views check test signoff lock clean line line-schematic mc bias wiring tail-fault \
        jitter-size jitter-static jitter-density jitter jitter-extracted noise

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

# Line sweeps: every corner (the specification's four, two crossings and
# the sf and fs corners at the supply and temperature ends), POINTS VCTRL
# levels from the pump floor (VFLOOR) to VDD, each at the nominal reference
# and at 45 % and 55 % duty with 2 fF more on every P output, then nominal
# points inside each lock bracket until it is LOCK_TOL volts wide. RATIO is
# the tail-fault delay ratio r at ff_1v26_m40c at the pump floor, which sets
# the fast corner's ceiling; 0.536 is the figure of the second sizing's
# schematic with runs of twelve periods (2026-12-26). JOBS ngspice runs at a
# time.
JOBS     ?= 7
POINTS   ?= 9
VFLOOR   ?= 0.2
LOCK_TOL ?= 0.01
RATIO    ?= 0.536
VLOCK    ?= 0.5424
# PERIODS is the length of every line run in periods; the edge launched four
# periods before the end is traced. 6 unless a corner's line still settles
# (its drift figure), as at ff_1v26_m40c near the floor, which takes 12.
PERIODS  ?= 6
# VLOCK is the tt lock point of the second sizing (stage study, 2026-12-26)
CHAR     := $(PY) -m tincap.characterise
EXTRACTED = build/extracted/tincap_delay_cell.spice build/extracted/tincap_bias.spice
SCHEMATIC = build/spice/tincap_delay_cell.spice build/spice/tincap_varbank.spice \
            $(addprefix build/spice/tincap_bias,$(addsuffix .spice,_ncap _pcap)) build/spice/tincap_bias.spice
DELAY_SETS = $(wildcard params/tincap_delay_*.yaml params/tincap_bias*.yaml) params/tincap_varbank.yaml
LINE_ARGS = --points $(POINTS) --vfloor $(VFLOOR) --ratio $(RATIO) --lock-tol $(LOCK_TOL) --periods $(PERIODS) --jobs $(JOBS)

build/extracted/%.spice: views
	signoff extract signoff/tincap.toml $*

line: $(EXTRACTED)
	$(CHAR) line $(EXTRACTED) --out build/char/line $(LINE_ARGS)

line-schematic: views
	$(CHAR) line $(SCHEMATIC) --out build/char/line_schematic $(LINE_ARGS)

mc: views
	$(CHAR) mc $(SCHEMATIC) --out build/char/mc --vctrl $(VLOCK) --jobs $(JOBS)
	$(CHAR) mc $(SCHEMATIC) --out build/char/mc_off --vctrl $(VLOCK) --samples 3 --off --jobs $(JOBS)
	$(CHAR) mc $(SCHEMATIC) --out build/char/mc_varactors --vctrl $(VLOCK) --varactors --jobs $(JOBS)

bias: views
	$(CHAR) bias $(SCHEMATIC) --out build/char/bias --jobs $(JOBS)

wiring: build/extracted/tincap_delay_cell.spice
	$(CHAR) wiring $< --out build/char/wiring

# both tails at twice their width, on a copy of the sources, swept on the
# schematic at the fast corner in runs of FAULT_PERIODS periods, since the
# unchanged line still settles near the floor there in six; FAULT picks the
# patch
FAULT ?= tail_width
FAULT_PERIODS ?= 12
tail-fault: PERIODS = $(FAULT_PERIODS)
tail-fault:
	rm -rf build/fault/$(FAULT) && mkdir -p build/fault/$(FAULT)
	git ls-files | grep -v '^tests/faults/' | rsync -a --files-from=- . build/fault/$(FAULT)/
	patch -p1 -d build/fault/$(FAULT) < tests/faults/$(FAULT).patch
	cd build/fault/$(FAULT) && $(CURDIR)/$(PY) -m tincap.build --out build $(DELAY_SETS)
	$(CHAR) line $(addprefix build/fault/$(FAULT)/,$(SCHEMATIC)) --corners ff_1v26_m40c \
	    --conditions nominal --out build/char/fault_$(FAULT) $(LINE_ARGS)
	$(CHAR) line $(SCHEMATIC) --corners ff_1v26_m40c --conditions nominal \
	    --out build/char/fault_reference $(LINE_ARGS)
	$(CHAR) ratio build/char/fault_$(FAULT)/corners.csv build/char/fault_reference/corners.csv \
	    --out build/char/fault_$(FAULT)

# Stage variants of studies/stage_variants.py on the schematic: the line at
# every corner, the lock points, and the sources and open-line jitter at tt
# and ss_1v14_m40c over SEEDS_STUDY seeds. A finished step is read back.
VARIANTS    ?= as_drawn
SEEDS_STUDY ?= 5
.PHONY: stage-study
stage-study:
	$(PY) studies/stage_study.py --out build/char/stage_study --variants $(VARIANTS) \
	    --seeds $(SEEDS_STUDY) --jobs $(JOBS)

# ============================================================================
# Jitter method (plan 1.7)
# ============================================================================

# Sources sized from .noise of every noisy device at the crossing of each
# locked corner's lock point (LOCKS: the lock points of the second sizing,
# narrowed to 10 mV by the stage study of 2026-12-26), the static test and the trnoise density at tt and
# ss_1v14_85c, the open line's TAP8 jitter over SEEDS fixed seeds of eight
# edges each, and the output-referred estimate. The extracted line is sized
# and run at its own tt lock point (XLOCKS, narrowed to 10 mV on the cell as
# built, 2026-12-26), since it locks near VDD. NT is the trnoise
# step in ps; sources.csv holds one step only, and static and line refuse
# it at another, so remove it when NT changes.
JITTER  := $(PY) -m tincap.jitter
LOCKS   ?= tt=0.5424,ss_1v14_85c=0.3527,ss_1v14_m40c=0.4415,ff_1v26_m40c=0.7971
XLOCKS  ?= tt=1.031
SEEDS   ?= 8
NT      ?= 10
SOURCES  = build/char/jitter/size/sources.csv

$(SOURCES): build/views.stamp
	$(JITTER) size $(SCHEMATIC) --out build/char/jitter/size --locks $(LOCKS) --nt $(NT) --jobs $(JOBS)

jitter-size: $(SOURCES)

jitter-static: $(SOURCES)
	$(JITTER) static $(SCHEMATIC) --out build/char/jitter/static --sources $(SOURCES) \
	    --locks $(LOCKS) --corners tt,ss_1v14_85c --seeds $(SEEDS) --nt $(NT) --jobs $(JOBS)

jitter-density:
	$(JITTER) density --out build/char/jitter/density --corners tt,ss_1v14_85c --seeds 8 \
	    --nt $(NT) --jobs $(JOBS)

jitter: $(SOURCES)
	$(JITTER) line $(SCHEMATIC) --out build/char/jitter/line --sources $(SOURCES) \
	    --locks $(LOCKS) --seeds $(SEEDS) --nt $(NT) --jobs $(JOBS)

jitter-extracted: $(EXTRACTED)
	$(JITTER) size $(EXTRACTED) --out build/char/jitter/size_extracted --locks $(XLOCKS) --nt $(NT) \
	    --jobs $(JOBS)
	$(JITTER) line $(EXTRACTED) --out build/char/jitter/line_extracted \
	    --sources build/char/jitter/size_extracted/sources.csv --locks $(XLOCKS) --seeds $(SEEDS) \
	    --nt $(NT) --jobs $(JOBS)

noise: $(SOURCES)
	$(JITTER) noise $(SCHEMATIC) --out build/char/noise --sources $(SOURCES) --locks $(LOCKS) --jobs $(JOBS)

# the locked specification is copied, never edited
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
