# ==============================================================================
# Makefile  Build, benches and checks of the ophrys-tank macro
# ==============================================================================

VENV    := build/venv
CONFIGS := $(wildcard signoff/*.toml)
LOCK    := ../shared/lock

PDK_ROOT ?= /opt/pdk

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT

.PHONY: all deps typical layout layout-png views tune-crossings crossings records low-gain plots rx-band check test signoff lock clean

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

layout: build/layout/ophrys_core.gds build/layout/ophrys_core.lef

# One Magic session draws the core and writes both its GDS and its LEF abstract
# (a grouped target: either one missing runs it), and fails unless both were written.
build/layout/ophrys_core.gds build/layout/ophrys_core.lef &: $(wildcard layout/*.tcl)
	rm -rf build/layout/work && mkdir -p build/layout/work
	rm -f build/layout/ophrys_core.gds build/layout/ophrys_core.lef
	cd build/layout/work && timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/ophrys_core.tcl </dev/null >magic.log 2>&1 || true
	test -s build/layout/work/ophrys_core.gds || { tail -20 build/layout/work/magic.log; exit 1; }
	test -s build/layout/work/ophrys_core.lef || { tail -20 build/layout/work/magic.log; exit 1; }
	mv build/layout/work/ophrys_core.lef build/layout/ophrys_core.lef
	mv build/layout/work/ophrys_core.gds build/layout/ophrys_core.gds

layout-png: build/layout/ophrys_core.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/layout.png

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------
VIEW_CORNERS := tt,ss_hot,ss_cold,ff_cold

# Touchstone files of the extracted macro, both gain modes at the trimmed code,
# from the stability bench's two-ports. The bench's status is not the views': a
# missed mu row leaves true data, so the converter judges the run by its files
# and fails when a corner's file or code is missing.
views: deps layout
	rm -rf build/views && mkdir -p build/views
	signoff sim signoff/ophrys_tank.toml stability --corner $(VIEW_CORNERS) --samples 0 -j 3 \
	  --out build/views/runs 2>&1 | tee build/views/runs.log
	python3 -m ophrys.views runs build/views/runs/spec/stability build/views --corners $(VIEW_CORNERS)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
check: deps test layout signoff
	cat signoff/pending

test: deps
	python3 -m pytest -q -p no:cacheprovider tests

# The receiver's configuration runs beside the LNA's, at a lower priority, so
# it takes the cores that their long benches leave idle and the rest once
# they end. Its log is printed when it ends.
RX_CONFIG := signoff/ophrys_rx.toml

signoff: deps
	@mkdir -p build
	@nice -n 10 signoff run $(RX_CONFIG) -j 4 > build/signoff-rx.log 2>&1 & rx=$$!; \
	status=0; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml|$(RX_CONFIG)) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	wait $$rx || status=1; \
	cat build/signoff-rx.log; \
	exit $$status

# ------------------------------------------------------------------------------
# Longer runs, outside CI
# ------------------------------------------------------------------------------
tune-crossings: deps
	for corner in ff_cold ss_cold ss_hot; do \
	  signoff sim signoff/ophrys_tank.toml tune --corner $$corner --samples 0; \
	done

CROSSINGS := ff_hot_low,ss_cold_passives_low,ff_cold_passives_high,ss_cold_res_low_cap_high,ss_cold_res_high_cap_low,ff_cold_res_low_cap_high,ff_cold_res_high_cap_low

crossings: deps layout
	mkdir -p build/crossings
	for bench in tune trimmed main; do \
	  signoff sim crossings/ophrys_tank_crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 7 \
	    --out build/crossings/$$bench | tee build/crossings/$$bench.txt; \
	done

# ------------------------------------------------------------------------------
# Locked limits
# ------------------------------------------------------------------------------
lock:
	rsync -rl --exclude pending $(LOCK)/ .

clean:
	rm -rf build

# The model bench exits non-zero when a point misses a row, which is a result to
# record, so its status is ignored and the record counts its run folders instead.
RECORD_POINTS := --at vdd=1.62,1.8,1.98 --at temp=-40,27,85

records: deps
	-signoff sim signoff/ophrys_tank.toml model --corner tt,ss_hot,ff_cold --samples 0 \
	  $(RECORD_POINTS) -j 8 --out build/records/operating > build/records-operating.log 2>&1
	-signoff sim signoff/ophrys_tank.toml model --samples 0 -j 4 \
	  --out build/records/corners > build/records-corners.log 2>&1
	python3 -m ophrys.records operating build/records/operating/spec/model --expect 27 \
	  > build/records-operating.rst
	python3 -m ophrys.records mismatch build/records/corners/spec/model --expect 4 \
	  > build/records-mismatch.rst
	{ echo ".. Generated by make records (ophrys/records.py). Do not edit."; echo; \
	  cat build/records-operating.rst; } > doc/records_operating.rst
	{ echo ".. Generated by make records (ophrys/records.py). Do not edit."; echo; \
	  cat build/records-mismatch.rst; } > doc/records_mismatch.rst

# IIP3 in low gain, for the datasheet. The bench trims in the mode it runs in,
# so the code is the low-gain pick, which the datasheet compares with the high-gain one.
low-gain: deps
	-signoff sim signoff/ophrys_tank.toml iip3 --corner tt,ss_hot,ss_cold,ff_cold --at hg=0 \
	  --samples 0 -j 4 --out build/low-gain > build/low-gain.log 2>&1
	cat build/low-gain.log

plots: deps
	python3 -m ophrys.curves build/signoff/ophrys_tank/spec doc/curves

# Receiver gain over the band at every corner: the LO and both tones move
# together by each shift, with the trim code of the band.
RX_SHIFTS := -35e6,-20e6,0,20e6,35e6

rx-band: deps layout
	-signoff sim $(RX_CONFIG) receiver --corner tt,ss_hot,ss_cold,ff_cold --at shift=$(RX_SHIFTS) \
	  --samples 0 -j 8 --out build/rx-band > build/rx-band.log 2>&1
	python3 -m ophrys.curves build/rx-band/spec/receiver doc/curves --band
