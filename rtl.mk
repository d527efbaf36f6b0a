RTL_TESTBENCH := tests/rtl/tb_osc_counter.sv
SEQ_SOURCES := rtl/osc_counter.sv rtl/beatank_seq.sv rtl/selftest_seq.sv
SEQ_BENCH_SOURCES := tests/rtl/beatank_osc_model.sv tests/rtl/seq_harness.sv \
	tests/rtl/tb_beatank_seq.sv tests/rtl/tb_beatank_seq_reset.sv
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: rtl rtl-test seq-bench seq-reset seq-synth

rtl: build/selftest_seq.vvp

# short parameters of the transistor benches, SETTLE + WINDOW = 25
build/selftest_seq.vvp: $(SEQ_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s selftest_seq \
		-P selftest_seq.STARTUP=4 -P selftest_seq.SETTLE=9 -P selftest_seq.WINDOW=16 \
		-P selftest_seq.COUNT_MIN_ANY=60 -P selftest_seq.COUNT_TOP_MIN=207 \
		-P selftest_seq.COUNT_BOTTOM_MAX=79 \
		-o $@ $(SEQ_SOURCES)

build/tb_osc_counter.vvp: rtl/osc_counter.sv $(RTL_TESTBENCH)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s tb_osc_counter -o $@ rtl/osc_counter.sv $(RTL_TESTBENCH)

rtl-test: build/tb_osc_counter.vvp
	$(VVP) -n $<

# the sign-off benches, judged here as well
seq-bench: $(SEQ_SOURCES) $(SEQ_BENCH_SOURCES)
	benches/rtl_sim.sh tb_beatank_seq failures build/seq_bench
	grep -qx 'failures = 0' build/seq_bench/tb_beatank_seq.log

seq-reset: $(SEQ_SOURCES) $(SEQ_BENCH_SOURCES)
	benches/rtl_sim.sh tb_beatank_seq_reset unknowns build/seq_reset
	grep -qx 'unknowns = 0' build/seq_reset/tb_beatank_seq_reset.log

# generic synthesis, failing on any latch
YOSYS ?= yosys
seq-synth: rtl/osc_counter.sv rtl/beatank_seq.sv
	@mkdir -p build
	$(YOSYS) -q -l build/seq_synth.log -p "read_slang rtl/osc_counter.sv rtl/beatank_seq.sv --top beatank_seq; \
		synth -top beatank_seq; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH_* t:\$$_DLATCHSR_*; tee -o build/seq_synth_stat.txt stat"
	grep -E '^ +[0-9]+ +cells$$' build/seq_synth_stat.txt
