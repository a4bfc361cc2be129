CTRL_RTL := rtl/horlux_ctrl.sv
CTRL_TB := rtl/horlux_ctrl_tb.sv
CTRL_BUILD := build/rtl
IVERILOG ?= iverilog
VVP ?= vvp
CTRL_FLOW_DIR ?= build/ctrl_flow

.PHONY: ctrl-rtl ctrl-test ctrl-flow ctrl-images

ctrl-rtl: $(CTRL_BUILD)/horlux_ctrl.vvp

# both images, for the ctrl bench, which builds them in its own folder (make ctrl-images CTRL_BUILD=DIR)
ctrl-images: $(CTRL_BUILD)/horlux_ctrl.vvp $(CTRL_BUILD)/horlux_ctrl_tb.vvp

# d_cosim takes the first top-level module as the device, so this image holds the controller alone
$(CTRL_BUILD)/horlux_ctrl.vvp: $(CTRL_RTL)
	mkdir -p $(CTRL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $(CTRL_RTL)

$(CTRL_BUILD)/horlux_ctrl_tb.vvp: $(CTRL_RTL) $(CTRL_TB)
	mkdir -p $(CTRL_BUILD)
	$(IVERILOG) -g2012 -Wall -s horlux_ctrl_tb -o $@ $(CTRL_TB) $(CTRL_RTL)

ctrl-test: $(CTRL_BUILD)/horlux_ctrl_tb.vvp
	$(VVP) -n $< | tee $(CTRL_BUILD)/horlux_ctrl_tb.log
	grep -qx 'failures = 0' $(CTRL_BUILD)/horlux_ctrl_tb.log
	grep -qx 'unknown_outputs = 0' $(CTRL_BUILD)/horlux_ctrl_tb.log

# the routed controller's slacks and violations, by the same script as the bench ctrl_flow
ctrl-flow:
	rtl/flow/run.sh $(CTRL_FLOW_DIR)
