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

# drawn blocks, one Magic script each, rebuilt every time from their scripts
DRAWN := $(sort $(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(addprefix layout-,$(DRAWN))

layout-%:
	rm -f build/gds/$*.gds
	@mkdir -p build/logs
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/logs/layout_$*.log 2>&1 \
		|| { tail -20 build/logs/layout_$*.log; exit 1; }
	test -s build/gds/$*.gds

# layout pictures in doc/, generated from the built GDS
PYTHON_EXE ?= python3
layout-png: layout
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/render.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# Magic's extraction with its parallel fingers and units merged, which the
# whole-circuit benches simulate
extracted: layout
	$(MAKE) -j $(words $(DRAWN)) $(addprefix extracted-,$(DRAWN))

extracted-%:
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_parallel.py build/extracted/$*.spice build/extracted/$*_merged.spice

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
