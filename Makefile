# ==============================================================================
# Makefile  Build, benches and checks of the ophrys-tank macro
# ==============================================================================

VENV    := build/venv
CONFIGS := $(wildcard signoff/*.toml)
LOCK    := ../shared/lock

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps typical tune-crossings check test signoff lock clean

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
# Checks
# ------------------------------------------------------------------------------
check: deps test signoff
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

# ------------------------------------------------------------------------------
# Locked limits
# ------------------------------------------------------------------------------
lock:
	rsync -rl --exclude pending $(LOCK)/ .

clean:
	rm -rf build
