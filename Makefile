PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all main plots test pytest layout layout-png extracted signoff signoff-run crossings clean
.PHONY: crossing-selftest-hot crossing-selftest-cold crossing-rx_ac crossing-rx_noise crossing-gain_steps crossing-blocks
.PHONY: crossing-tank_ratio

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

# every test; pytest and the counter's testbench run beside the sign-off, which
# is the long pole, and each prints its log once all have ended
test: rtl extracted
	@mkdir -p build/logs
	@( $(PYTHON) -m pytest -q tests > build/logs/pytest.log 2>&1; echo $$? > build/logs/pytest.rc ) & \
	( $(MAKE) --no-print-directory rtl-test > build/logs/rtl_test.log 2>&1; echo $$? > build/logs/rtl_test.rc ) & \
	$(MAKE) --no-print-directory signoff-run; status=$$?; wait; \
	for part in pytest rtl_test; do \
	  echo "== $$part"; cat build/logs/$$part.log; \
	  [ "$$(cat build/logs/$$part.rc)" = 0 ] || status=1; \
	done; exit $$status

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# drawn blocks, one Magic script each, rebuilt every time from their scripts
# every script in layout/ but the helpers that they share draws one block
DRAWN := $(filter-out common,$(sort $(basename $(notdir $(wildcard layout/*.tcl)))))

layout:
	$(MAKE) -j $(words $(DRAWN)) $(addprefix layout-,$(DRAWN))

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
extracted:
	$(MAKE) -j $(words $(DRAWN)) $(addprefix extracted-,$(DRAWN))

extracted-%: layout-%
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_parallel.py build/extracted/$*.spice build/extracted/$*_merged.spice

signoff: rtl extracted
	$(MAKE) --no-print-directory signoff-run

# the configurations run side by side, each into its own log, printed in turn
signoff-run:
	@mkdir -p build/logs; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/signoff_$$name.log 2>&1; echo $$? > build/logs/signoff_$$name.rc ) & \
	done; wait; status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/signoff_$$name.log; \
	  [ "$$(cat build/logs/signoff_$$name.rc)" = 0 ] || status=1; \
	done; exit $$status

# shortest bench of each block at the crossed corners, outside CI; each run
# is its own target, so that make -k carries on past a missed row and still fails
CROSSINGS := ff_hot_low,ss_hot_rc_low,ff_cold_rc_high
JOBS ?= 4
CROSS := signoff sim benches/crossings.toml -j $(JOBS)
crossings: crossing-selftest-hot crossing-selftest-cold crossing-rx_ac crossing-rx_noise \
	crossing-gain_steps crossing-blocks crossing-tank_ratio

# the self-test rows' own points (the lowest gain step, 105 C) are left out by
# holding gain and each crossing's temperature
crossing-selftest-hot: rtl extracted
	$(CROSS) --corner ff_hot_low,ss_hot_rc_low selftest --at code=0,255 --at gain=0 --at temp=105 \
		--out build/crossings/selftest_hot
crossing-selftest-cold: rtl extracted
	$(CROSS) --corner ff_cold_rc_high selftest --at code=0,255 --at gain=0 --at temp=-40 \
		--out build/crossings/selftest_cold
crossing-rx_ac: extracted
	$(CROSS) --corner $(CROSSINGS) rx_ac --at code=0,255 --out build/crossings/rx_ac
crossing-rx_noise: extracted
	$(CROSS) --corner $(CROSSINGS) rx_noise --at code=255 --out build/crossings/rx_noise
crossing-gain_steps: extracted
	$(CROSS) --corner $(CROSSINGS) gain_steps --at code=128 --out build/crossings/gain_steps
crossing-blocks: extracted
	$(CROSS) --corner $(CROSSINGS) bias_start limiter_prescaler --out build/crossings/blocks
crossing-tank_ratio: extracted
	$(CROSS) --corner ss_hot_rc_low,ss_cold_rc_low tank_ratio --out build/crossings/tank_ratio

clean:
	rm -rf build
