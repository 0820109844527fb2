# ----------------------------------------------------------------------------
# Makefile   views, tests and sign-off of the tincap cells
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
PARAMS  := $(wildcard params/*.yaml)
SOURCES := $(wildcard tincap/*.py)

.PHONY: all views check test signoff lock clean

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

# the locked specification is copied, never edited
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
