# Detection logic: make fragment, included by the top Makefile (paths from the
# repository root).
#   make rtl          build/rtl/wur_logic_cosim.vvp for d_cosim (ivlng)
#   make rtl_test     Icarus benches: stream bench and reset test from all-X;
#                     prints failures, checked and reset_unknowns; fails unless all are 0
#   make rtl_synth    Yosys (read_slang) synthesis; fails on any latch
#   make rtl_cosim    ngspice d_cosim smoke test (8 chips; needs `make rtl`)

RTL_BUILD := build/rtl
RTL_SRC   := rtl/wur_logic.sv rtl/wur_logic_cosim.sv

.PHONY: rtl rtl_test rtl_synth rtl_cosim

rtl: $(RTL_BUILD)/wur_logic_cosim.vvp

$(RTL_BUILD)/wur_logic_cosim.vvp: $(RTL_SRC)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ $(RTL_SRC)

rtl_test:
	tests/rtl/run.sh --strict $(RTL_BUILD)

rtl_synth:
	mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p 'read_slang rtl/wur_logic.sv; synth -top wur_logic; select -assert-none t:$$*latch* t:$$_DLATCH*; tee -o $(RTL_BUILD)/synth_stat.txt stat'

# the deck loads build/rtl/wur_logic_cosim.vvp relative to the repository root
rtl_cosim: rtl
	ngspice -b tests/rtl/cosim_smoke.cir | tee $(RTL_BUILD)/cosim_smoke.log
