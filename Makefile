# stackpad -- the one Makefile.  All logic lives in the Tcl driver 'stackpad';
# these targets only prepare the machine and call it.
#   make        the main job (today: the 4x4 stack's benches and sign-off)
#   make test   the tests (CI runs exactly this through .ci/run)
SHELL       := /bin/bash
export PDK_ROOT ?= /opt/pdk
# The kit rule is the driver's (::sp::sim::kit, 'stackpad doctor kit'), run
# first by 'kit', before any package, venv or tool: PDK given on the make
# command line must be ihp-sg13g2; a PDK from the environment that names no
# kit folder under PDK_ROOT stops; one that names another kit there (a
# machine default) is overridden with a one-line note.  The recipes below
# then see PDK=ihp-sg13g2.
PDK_GIVEN   := $(PDK)
PDK_ORIGIN  := $(origin PDK)
override export PDK := ihp-sg13g2
# Workers of the driver's job pool and of the test runner (issue 18):
# 'make JOBS=N' (default: the machine's cores).
ifdef JOBS
export STACKPAD_JOBS := $(JOBS)
endif
# no user site-packages for any python the recipes run (the driver sets it too)
export PYTHONNOUSERSITE := 1
VENV        := build/venv
TCLSH       := tclsh
PYTHON3     := python3
# The tools' private home (the driver's ::sp::home for the default build
# folder): pip runs with HOME there and without a cache, so nothing reads or
# writes the user's home folder.
PRIVHOME    := $(CURDIR)/build/home

.PHONY: all test deps kit tools venv clean release
all: deps
	$(TCLSH) stackpad all -form long

test: deps
	$(TCLSH) tests/all.tcl

deps: tools venv

# Debian packages the flow and the tests use, installed when missing (root
# on these machines): tcl (tclsh with tcltest, the only Tcl package used) and
# python3-venv (python3 -m venv with ensurepip, for Debian's python3; a
# python3 of pyenv or another build has it built in).  The EDA tools
# (ngspice magic netgen klayout openvaf xschem) are not Debian packages
# here: 'stackpad doctor tools' stops when one is not on PATH.
apt_install = { [ "$$(id -u)" = 0 ] || { echo "ERROR: Debian package '$(1)' is missing: run make as root, or apt-get install $(1)" >&2; exit 1; }; \
  apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q $(1); }

kit:
	@command -v $(TCLSH) >/dev/null || $(call apt_install,tcl)
	@PDK='$(PDK_GIVEN)' STACKPAD_PDK_ORIGIN='$(PDK_ORIGIN)' $(TCLSH) stackpad doctor kit

tools: kit
	@$(PYTHON3) -c 'import venv, ensurepip' 2>/dev/null || $(call apt_install,python3-venv)
	@$(PYTHON3) -c 'import venv, ensurepip' 2>/dev/null || \
	  { echo "ERROR: $(PYTHON3) ($$(command -v $(PYTHON3))) has no venv/ensurepip module: run make PYTHON3=/usr/bin/python3" >&2; exit 1; }
	@$(TCLSH) stackpad doctor tools

venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt | tools
	mkdir -p $(PRIVHOME)
	HOME=$(PRIVHOME) PIP_NO_CACHE_DIR=1 $(PYTHON3) -m venv $(VENV)
	HOME=$(PRIVHOME) PIP_NO_CACHE_DIR=1 $(VENV)/bin/python -m pip install -q --no-cache-dir \
	  --disable-pip-version-check -r requirements.txt
	touch $@

# The release gate (issue 29): refuses while spec/open.tsv holds a line
# that is not out of reach; 'make release TAG=v1' tags an allowed release.
release: kit
	$(TCLSH) stackpad release $(if $(TAG),-tag $(TAG))

clean:
	rm -rf build
