rtl_root := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
rtl_core_sources := $(addprefix $(rtl_root)/rtl/,pll_sync.sv pll_reset_sync.sv pll_core.sv)
rtl_ctrl_sources := $(rtl_core_sources) $(addprefix $(rtl_root)/rtl/,pll_bundle_sync.sv pll_regs.sv pll_ctrl.sv)
rtl_sources := $(rtl_root)/rtl/pll_cosim.sv $(rtl_core_sources)
rtl_testbench := $(rtl_root)/tests/rtl/pll_ctrl_tb.sv
rtl_reset_testbench := $(rtl_root)/tests/rtl/pll_ctrl_reset_tb.sv
rtl_testbench_include := $(rtl_root)/tests/rtl/pll_ctrl_outputs.svh
rtl_cosim_dir := $(rtl_root)/build/cosim
rtl_test_dir := $(rtl_root)/build/rtl
rtl_vlnggen := /usr/local/share/ngspice/scripts/vlnggen

.PHONY: cosim rtl-test reset-run reset-test rtl-lint rtl-synth

cosim: $(rtl_cosim_dir)/pll_cosim.so

# vlnggen names its library after the first argument ending in .v, so with .sv
# sources it writes a hidden file called .so, which is renamed here
$(rtl_cosim_dir)/pll_cosim.so: $(rtl_sources)
	rm -rf $(rtl_cosim_dir)
	mkdir -p $(rtl_cosim_dir)
	cd $(rtl_cosim_dir) && ngspice $(rtl_vlnggen) -- --top-module pll_cosim $(rtl_sources) \
		< /dev/null > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(rtl_cosim_dir)/.so || (cat $(rtl_cosim_dir)/vlnggen.log; exit 1)
	mv $(rtl_cosim_dir)/.so $@

rtl-test: $(rtl_sources) $(rtl_ctrl_sources) $(rtl_testbench) $(rtl_testbench_include)
	mkdir -p $(rtl_test_dir)
	iverilog -g2012 -Wall -Wno-timescale -I$(rtl_root)/tests/rtl -o $(rtl_test_dir)/pll_ctrl_tb.vvp $(rtl_testbench) \
		$(rtl_root)/rtl/pll_cosim.sv $(rtl_ctrl_sources)
	cd $(rtl_test_dir) && vvp -n pll_ctrl_tb.vvp > pll_ctrl_tb.log 2>&1; status=$$?; \
		cat pll_ctrl_tb.log; test $$status -eq 0 && grep -q '^pll_ctrl_tb: failures 0 unknowns 0$$' pll_ctrl_tb.log

# reset-run fails on a crash or a missing count and leaves the count to the logic bench, which
# prints it as a figure; reset-test also fails on any unknown bit
reset-run: $(rtl_ctrl_sources) $(rtl_reset_testbench) $(rtl_testbench_include)
	mkdir -p $(rtl_test_dir)
	iverilog -g2012 -Wall -Wno-timescale -I$(rtl_root)/tests/rtl -o $(rtl_test_dir)/pll_ctrl_reset_tb.vvp $(rtl_reset_testbench) \
		$(rtl_ctrl_sources)
	cd $(rtl_test_dir) && vvp -n pll_ctrl_reset_tb.vvp > pll_ctrl_reset_tb.log 2>&1; status=$$?; \
		cat pll_ctrl_reset_tb.log; test $$status -eq 0 && grep -q '^reset_unknowns = [0-9][0-9]*$$' pll_ctrl_reset_tb.log

reset-test: reset-run
	grep -q '^reset_unknowns = 0$$' $(rtl_test_dir)/pll_ctrl_reset_tb.log

rtl-lint: $(rtl_sources) $(rtl_ctrl_sources)
	verilator --lint-only -Wall --top-module pll_ctrl $(rtl_ctrl_sources)
	verilator --lint-only -Wall --top-module pll_cosim $(rtl_sources)

# synthesis check only, with no latch allowed
rtl-synth: $(rtl_ctrl_sources)
	mkdir -p $(rtl_test_dir)
	yosys -q -l $(rtl_test_dir)/yosys.log -p "read_verilog -sv $(rtl_ctrl_sources); \
		synth -top pll_ctrl; check -assert; select -assert-none t:\$$_DLATCH*; stat" > /dev/null
