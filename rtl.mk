RTL_SOURCES := rtl/osc_counter.sv rtl/selftest_counter.sv
RTL_TESTBENCH := tests/rtl/tb_osc_counter.sv
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: rtl rtl-test

rtl: build/selftest_counter.vvp

build/selftest_counter.vvp: $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s selftest_counter \
		-P selftest_counter.WINDOW=16 -P selftest_counter.SETTLE=4 \
		-o $@ $(RTL_SOURCES)

build/tb_osc_counter.vvp: rtl/osc_counter.sv $(RTL_TESTBENCH)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s tb_osc_counter -o $@ rtl/osc_counter.sv $(RTL_TESTBENCH)

rtl-test: build/tb_osc_counter.vvp
	$(VVP) -n $<
