# stackpad -- the one Makefile.  All logic lives in the Tcl driver 'stackpad';
# these targets only prepare the machine and call it.
#   make        the main job (today: the 4x4 stack's benches and sign-off)
#   make test   the tests (CI runs exactly this through .ci/run)
SHELL       := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
VENV        := build/venv
TCLSH       := tclsh

.PHONY: all test deps tools venv clean
all: deps
	$(TCLSH) stackpad all -form long

test: deps
	$(TCLSH) tests/all.tcl

deps: tools venv

# Debian packages the flow needs; installed when missing (root on these machines).
tools:
	@command -v $(TCLSH) >/dev/null || { apt-get update -q && apt-get install -y -q tcl; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || \
	  { echo "ERROR: IHP SG13G2 kit not found at PDK_ROOT=$(PDK_ROOT)/ihp-sg13g2" >&2; exit 1; }
	@for t in ngspice magic netgen klayout openvaf xschem python3; do \
	  command -v $$t >/dev/null || { echo "ERROR: tool '$$t' is not on PATH (this flow needs the 'chip' machine's EDA tools)" >&2; exit 1; }; done

venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
