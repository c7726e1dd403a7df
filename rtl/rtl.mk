# Calibration logic, cosim image and testbenches

RTL_SRC := rtl/skorect_ctrl.sv
RTL_BUILD := build/rtl
IVERILOG := iverilog -g2012 -Wall

.PHONY: rtl rtl-test flow

rtl: $(RTL_BUILD)/skorect_ctrl.vvp

# d_cosim takes the first top-level module, so name it
$(RTL_BUILD)/skorect_ctrl.vvp: rtl/skorect_ctrl_cosim.sv $(RTL_SRC)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s skorect_ctrl_cosim -o $@ $^

$(RTL_BUILD)/skorect_ctrl_tb.vvp: rtl/tb/skorect_ctrl_tb.sv $(RTL_SRC)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s skorect_ctrl_tb -o $@ $^

$(RTL_BUILD)/skorect_ctrl_reset_tb.vvp: rtl/tb/skorect_ctrl_reset_tb.sv $(RTL_SRC)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s skorect_ctrl_reset_tb -o $@ $^

# Run both benches, then fail unless each printed a zero figure
rtl-test: $(RTL_BUILD)/skorect_ctrl_tb.vvp $(RTL_BUILD)/skorect_ctrl_reset_tb.vvp
	vvp -n $(RTL_BUILD)/skorect_ctrl_tb.vvp | tee $(RTL_BUILD)/skorect_ctrl_tb.log
	vvp -n $(RTL_BUILD)/skorect_ctrl_reset_tb.vvp | tee $(RTL_BUILD)/skorect_ctrl_reset_tb.log
	@grep -qx 'failures = 0' $(RTL_BUILD)/skorect_ctrl_tb.log
	@grep -qx 'reset_unknowns = 0' $(RTL_BUILD)/skorect_ctrl_reset_tb.log

# Logic through Yosys and the stock OpenROAD flow, timed at the slow and fast corners
flow:
	bash flow/run.sh
