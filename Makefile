# ==============================================================================
# Makefile  Build, benches and checks of the ophrys-tank macro
# ==============================================================================

VENV    := build/venv
CONFIGS := $(wildcard signoff/*.toml)
LOCK    := ../shared/lock

PDK_ROOT ?= /opt/pdk

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT

.PHONY: all deps typical layout layout-png tune-crossings crossings check test signoff lock clean

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------
all: deps typical

deps: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

typical: deps
	signoff sim signoff/ophrys_tank.toml trimmed --corner tt --samples 0

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ophrys_core.gds

build/layout/ophrys_core.gds: $(wildcard layout/*.tcl)
	rm -rf build/layout/work && mkdir -p build/layout/work
	cd build/layout/work && timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/ophrys_core.tcl </dev/null >magic.log 2>&1 || true
	test -s build/layout/work/ophrys_core.gds || { tail -20 build/layout/work/magic.log; exit 1; }
	mv build/layout/work/ophrys_core.gds $@

layout-png: build/layout/ophrys_core.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/layout.png

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
check: deps test layout signoff
	cat signoff/pending

test: deps
	python3 -m pytest -q -p no:cacheprovider tests

signoff: deps
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Longer runs, outside CI
# ------------------------------------------------------------------------------
tune-crossings: deps
	for corner in ff_cold ss_cold ss_hot; do \
	  signoff sim signoff/ophrys_tank.toml tune --corner $$corner --samples 0; \
	done

CROSSINGS := ff_hot_low ss_cold_passives_low ff_cold_passives_high

crossings: deps
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in tune trimmed main; do \
	    signoff sim crossings/ophrys_tank_crossings.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench.$$corner | tee build/crossings/$$bench.$$corner.txt; \
	  done; \
	done

# ------------------------------------------------------------------------------
# Locked limits
# ------------------------------------------------------------------------------
lock:
	rsync -rl --exclude pending $(LOCK)/ .

clean:
	rm -rf build
