# LUMNET D-band LNA course: set up, sign off, test.
#   make signoff   venv + kpex venv, then sign off `stage` (table, MC, DRC, LVS, extraction, faults) and the LNA
#                  (table on schematic and annotated views, MC, faults; build/datasheet.md)
#   make test      venv + kpex venv, then the whole test suite (what CI runs: .ci/run)
#   make release   refuses while spec/unmet.toml holds a row
#   make benchmark the LNA's sign-off on 2 cores (taskset -c 0,1, LUMNET_JOBS=2): its printed times are the benchmark
#
# Interpreters, found without $HOME and without pyenv's shims: CI may run with HOME an empty folder, where the shims
# refuse (pyenv's global version here is 3.11 only) and $(HOME)/.pyenv is not there.
#   PY311   the project venv: Debian's /usr/bin/python3.11 (package python3.11-venv), the rules' Python 3.11.
#   PYKPEX  klayout-pex 0.6.12 (+ klayout 0.30.12), which needs Python >= 3.12: Debian's /usr/bin/python3.13
#           (package python3.13-venv), chosen over pyenv's 3.12.1 because apt installs it on a fresh machine (.ci/run
#           does) and it lives outside any HOME. Checked here: the venv installs in ~25 s, `kpex --help` runs, and
#           the sign-off's extractions in `make test` pass with it.
# Both are overridable: `make test PY311=/path/python3.11 PYKPEX=/path/python3.12`.
PY311   ?= $(firstword $(wildcard /usr/bin/python3.11) python3.11)
PYKPEX  ?= $(firstword $(wildcard /usr/bin/python3.13 /usr/bin/python3.12) python3.13)
VENV    := .venv
KPEXV   := build/venv-kpex
KPEX_VERSION := 0.6.12
KLAYOUT_PY_VERSION := 0.30.12
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: all venv kpex signoff test release benchmark cpw clean
all: signoff

venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	@$(PY311) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || \
	  { echo "the project venv needs Python 3.11: PY311=$(PY311) is not (apt: python3.11-venv; or make PY311=...)"; exit 1; }
	$(PY311) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

# klayout-pex needs Python >= 3.12: its own venv under build/ (PYKPEX, see the top)
kpex: $(KPEXV)/.done
$(KPEXV)/.done:
	@$(PYKPEX) -c 'import sys; sys.exit(sys.version_info < (3, 12))' || \
	  { echo "klayout-pex needs Python >= 3.12: PYKPEX=$(PYKPEX) is not (apt: python3.13-venv; or make PYKPEX=...)"; exit 1; }
	$(PYKPEX) -m venv $(KPEXV)
	$(KPEXV)/bin/pip install -q klayout-pex==$(KPEX_VERSION) klayout==$(KLAYOUT_PY_VERSION)
	touch $@

signoff: venv kpex
	$(VENV)/bin/python -m lumnet signoff stage
	$(VENV)/bin/python -m lumnet signoff lna

test: venv kpex
	$(VENV)/bin/python -m pytest -ra

# issue 7's benchmark: the whole LNA table (both views, 7 corners, MC) and its faults on 2 cores; never a timed test
benchmark: venv
	LUMNET_JOBS=2 taskset -c 0,1 $(VENV)/bin/python -m lumnet signoff lna

release: venv
	$(VENV)/bin/python -m lumnet release-check
	@echo "release allowed: tag it"

# regenerate circuits/tline/cpw.lib from the line model and the kit ITF
cpw: venv
	$(VENV)/bin/python -m lumnet.cpw

clean:
	rm -rf build
