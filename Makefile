PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all main plots test pytest layout layout-png extracted signoff crossings clean

all: main

-include rtl.mk

# receive benches and the model at typical, and the datasheet curves
main: rtl extracted
	signoff sim signoff/beatank.toml rx_ac --corner tt
	signoff sim signoff/beatank.toml rx_noise --corner tt
	signoff sim signoff/beatank.toml model --corner tt
	signoff sim signoff/beatank.toml gain_steps --corner tt
	$(PYTHON) -m beatank.plots --runs build/signoff --corner tt --out doc

pytest:
	$(PYTHON) -m pytest -q tests

# every test, then the whole sign-off on each configuration
test: rtl pytest rtl-test signoff

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# drawn tuning array, rebuilt every time from its script
layout:
	rm -f build/gds/tune_array.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tune_array.tcl < /dev/null
	test -s build/gds/tune_array.gds

# layout picture in doc/, generated from the built GDS
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) layout/render.py build/gds/tune_array.gds doc/tune_array_layout.png

# Magic's extraction with its parallel fingers and units merged, which the
# whole-circuit benches simulate
extracted: layout
	signoff extract signoff/tune_array.toml tune_array
	$(PYTHON) layout/merge_parallel.py build/extracted/tune_array.spice build/extracted/tune_array_merged.spice

# the configurations run side by side, each into its own log, printed in turn
signoff: rtl extracted
	@mkdir -p build/logs; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/signoff_$$name.log 2>&1; echo $$? > build/logs/signoff_$$name.rc ) & \
	done; wait; status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/signoff_$$name.log; \
	  [ "$$(cat build/logs/signoff_$$name.rc)" = 0 ] || status=1; \
	done; exit $$status

# shortest bench of each block at the crossed corners, outside CI
CROSSINGS := ff_hot_low,ss_hot_rc_low,ff_cold_rc_high
JOBS ?= 4
crossings: rtl extracted
	signoff sim benches/crossings.toml rx_ac rx_noise selftest bias_start limiter_prescaler \
		--corner $(CROSSINGS) -j $(JOBS) --out build/crossings

clean:
	rm -rf build
