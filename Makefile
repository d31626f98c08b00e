# MOOPA build and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

VENV := .venv
VENV_STAMP := $(VENV)/.installed
SPEC := signoff/amp_classab.toml

# The sizing's own output, and the sizes that layout and netlist draw from
# A sizes file given as SIZES=FILE is only read, so those targets then skip the sizing.
SIZING := build/sizing/amp_classab.json
SIZES ?= $(SIZING)
SIZED := $(if $(filter $(abspath $(SIZING)),$(abspath $(SIZES))),sizing,setup)
LAYOUT_OUT ?= build/gds
LAYOUT_CELLS ?=

# Primitives at sizes unlike the amplifier's, drawn by the generator command and signed off beside the test cells
GENERATED_SIZES := tests/cases/generated.json
GENERATED_OUT := build/generated
GENERATE := $(VENV)/bin/python -m moopa.generate --sizes $(GENERATED_SIZES) --out $(GENERATED_OUT) \
	--folder build/generate

# Cells of the set that make bench-generated extracts, and the report of their bench
GENERATED_CELLS := pair_pmos_short pair_pmos_abba mirror_nmos_1to4 cmim_6u5 rppd_1to2
GENERATED_REPORT ?= doc/generated.md

# Cells whose matched passives make passives reports, and the configuration that lists them
PASSIVES_CONFIG ?= $(SPEC)
PASSIVES_CELLS ?= cmim_array rppd_pair rb
PASSIVES_REPORT ?= doc/passives.md

# Routed cell whose route make routed compares with its extraction, and the test cells of its primitives
ROUTED_CELL := input_fold
ROUTED_PARTS := diffpair_cross mirror_pmos
ROUTED_REPORT ?= doc/input_fold.md

# Newest first. Set BASE_PYTHON to use one interpreter instead.
PYTHON_CANDIDATES := python3.13 python3.12 python3.11 python3
BASE_PYTHON ?=

DEBIAN_PACKAGES := python3-venv

.PHONY: setup sizing budgets layout netlist generated schematic match check study step passives routed bench-router \
	bench-generated signoff test clean debian-packages passives-report routed-report generated-report

setup: $(VENV_STAMP)

# Check Debian packages
debian-packages:
	@command -v dpkg-query >/dev/null || { echo "error: dpkg-query not found, so the Debian packages $(DEBIAN_PACKAGES) cannot be checked" >&2; exit 1; }
	@missing=""; \
	for package in $(DEBIAN_PACKAGES); do \
	  dpkg-query -W -f='$${Status}' "$$package" 2>/dev/null | grep -q 'install ok installed' || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	  if [ "$$(id -u)" != 0 ]; then \
	    echo "error: Debian packages missing:$$missing (install them with: apt-get install$$missing)" >&2; \
	    exit 1; \
	  fi; \
	  echo "Installing Debian packages:$$missing"; \
	  DEBIAN_FRONTEND=noninteractive apt-get update; \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends $$missing; \
	fi

# Create the virtual environment and install the package
# Every match on PATH is run in turn, because a pyenv shim that comes first
# can fail when HOME is empty while a working interpreter lies behind it.
$(VENV_STAMP): pyproject.toml | debian-packages
	@if ! $(VENV)/bin/python -c '' 2>/dev/null; then \
	  python=""; \
	  for candidate in $$(type -ap $(or $(BASE_PYTHON),$(PYTHON_CANDIDATES))); do \
	    if "$$candidate" -c 'import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 11))' 2>/dev/null; then \
	      python=$$("$$candidate" -c 'import sys; print(sys.executable)'); \
	      break; \
	    fi; \
	  done; \
	  if [ -z "$$python" ]; then \
	    echo "error: no Python 3.11 or newer with venv found (tried: $(or $(BASE_PYTHON),$(PYTHON_CANDIDATES)))" >&2; \
	    exit 1; \
	  fi; \
	  echo "Creating $(VENV) with $$python ($$("$$python" -c 'import platform; print(platform.python_version())'))"; \
	  "$$python" -m venv --clear $(VENV) || { \
	    echo "error: $$python could not create $(VENV); on Debian install the venv package of that Python" >&2; \
	    exit 1; \
	  }; \
	fi
	$(VENV)/bin/python -m pip install --disable-pip-version-check --no-input -e .
	touch $@

# Sweep the gm/ID tables and size the amplifier
# The tables are reused while their sweep deck is unchanged.
sizing: setup
	$(VENV)/bin/python -m moopa.sizing.gmid --out build/gmid
	$(VENV)/bin/python -m moopa.sizing.amp_classab --tables build/gmid --out $(SIZING)

# Judge the budgets that make sizing wrote, without sizing again
# The sizes file is an order-only prerequisite, so the sizing runs only when the file is missing.
budgets: setup | $(SIZING)
	$(VENV)/bin/python -m moopa.sizing.budget $(SIZING)

$(SIZING):
	$(MAKE) --no-print-directory sizing

# Draw the test cells with the kit's PCells
# The run folder takes the bytecode and a temporary folder of this run's own.
layout: $(SIZED)
	mkdir -p "$(LAYOUT_OUT)"
	$(VENV)/bin/python -m moopa.layout.run --folder build/layout moopa/layout/build.py "sizes=$(SIZES)" \
	  "out=$(LAYOUT_OUT)" $(if $(LAYOUT_CELLS),cells=$(LAYOUT_CELLS))

# Draw the primitives of the generated set, one cell a command
generated: setup
	$(GENERATE) pair pair_pmos_short --names MPA,MPB --style cross
	$(GENERATE) pair pair_pmos_abba --names MPC,MPD --style abba --ring-width 1
	$(GENERATE) mirror mirror_nmos_1to4 --names MNR,MNO
	$(GENERATE) caps cmim_6u5 --names CA,CB
	$(GENERATE) resistors rppd_1to2 --names RIN2,RFB2

# Check the guard rings, dummies, unit lines, cuts and centroids of every built layout
check: setup layout generated
	$(VENV)/bin/python -m moopa.check "$(LAYOUT_OUT)"/*.gds $(GENERATED_OUT)/*.gds

# Write the matching SPICE netlists
netlist: $(SIZED)
	mkdir -p build/netlist
	$(VENV)/bin/python -m moopa.netlist --sizes "$(SIZES)" --out build/netlist

# Netlist the xschem schematic and its testbench with the kit's xschemrc
schematic: setup
	$(VENV)/bin/python -m moopa.schematic --out build/netlist --home build/xschem/home \
	  --subckt xschem/amp_classab.sch --deck xschem/amp_classab_tb.sch

# Compare the schematic with the netlist of the sizing, device by device
match: netlist schematic
	$(VENV)/bin/python -m moopa.match build/netlist/amp_classab.spice build/netlist/amp_classab.xschem.spice \
	  --params build/netlist/amp_classab.param.spice

# Simulate the amplifier's schematic and write its report
study: netlist
	$(VENV)/bin/python -m moopa.study --netlist build/netlist/amp_classab.spice --sizes "$(SIZES)" \
	  --out build/study --report doc/sizing.rst

# Step the loaded follower by 10 mV at every corner and fail on ringing that does not die away
step: netlist
	$(VENV)/bin/python -m moopa.benches corners step --netlist build/netlist/amp_classab.spice --out build/benches

# Check a report's path before any work: the make variable, the path and the program that writes the report
CHECK_REPORT := $(VENV)/bin/python -m moopa.paths --report

passives-report: setup
	$(CHECK_REPORT) PASSIVES_REPORT "$(PASSIVES_REPORT)" "python -m moopa.extracted"

routed-report: setup
	$(CHECK_REPORT) ROUTED_REPORT "$(ROUTED_REPORT)" "python -m moopa.routed"

generated-report: setup
	$(CHECK_REPORT) GENERATED_REPORT "$(GENERATED_REPORT)" "python -m moopa.generated"

# Extract the matched capacitors and resistors and report them
passives: passives-report setup layout netlist
	@command -v signoff >/dev/null || { echo "error: signoff not found on PATH; it is installed on the machine, not in this repository" >&2; exit 1; }
	signoff extract $(PASSIVES_CONFIG) $(PASSIVES_CELLS)
	$(VENV)/bin/python -m moopa.extracted --report "$(PASSIVES_REPORT)" $(PASSIVES_CELLS:%=build/extracted/%.spice)

# Extract the routed cell and its primitives' test cells and compare the router's C with extraction
routed: routed-report setup layout netlist
	@command -v signoff >/dev/null || { echo "error: signoff not found on PATH; it is installed on the machine, not in this repository" >&2; exit 1; }
	signoff extract $(SPEC) $(ROUTED_CELL) $(ROUTED_PARTS)
	$(VENV)/bin/python -m moopa.routed --route build/gds/$(ROUTED_CELL).route.json \
	  --extracted build/extracted/$(ROUTED_CELL).spice $(ROUTED_PARTS:%=--part build/extracted/%.spice) \
	  --report "$(ROUTED_REPORT)"

# Route synthetic channels of 10, 100 and 1,000 nets and print their tracks and time per net
bench-router: setup
	$(VENV)/bin/python -m moopa.layout.router_bench

# Simulate the generated set on its netlists and on their extraction, and report the figures beside their hand values
bench-generated: generated-report generated
	@command -v signoff >/dev/null || { echo "error: signoff not found on PATH; it is installed on the machine, not in this repository" >&2; exit 1; }
	signoff extract $(SPEC) $(GENERATED_CELLS)
	$(VENV)/bin/python -m moopa.generated --netlists $(GENERATED_OUT) --extracted build/extracted \
	  --sizes $(GENERATED_SIZES) --folder build/bench-generated --report "$(GENERATED_REPORT)"

# Run sign-off on the fresh views, once the sizing meets its budgets
signoff: setup layout netlist generated
	@command -v signoff >/dev/null || { echo "error: signoff not found on PATH; it is installed on the machine, not in this repository" >&2; exit 1; }
	$(MAKE) --no-print-directory budgets
	signoff run $(SPEC)

# Run the tests with one worker for each core that this process may use
test: setup sizing netlist
	@workers=$$($(VENV)/bin/python -c 'import os; print(len(os.sched_getaffinity(0)))'); \
	echo "pytest with $$workers workers"; \
	$(VENV)/bin/python -m pytest -n "$$workers"

clean:
	rm -rf build $(VENV) .pytest_cache *.egg-info
