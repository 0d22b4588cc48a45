LOGIC_BUILD   ?= build/logic
LOGIC_RTL     := rtl/ms_ctrl.sv rtl/ms_count.sv rtl/ms_decode.sv rtl/ms_logic.sv
LOGIC_TESTS   := tests/rtl
IVERILOG      ?= iverilog
VVP           ?= vvp
YOSYS         ?= yosys

.PHONY: logic-cosim logic-gates logic-count logic-test logic-bench logic-reset

logic-cosim: $(LOGIC_BUILD)/ms_cosim.vvp

logic-gates: $(LOGIC_BUILD)/ms_logic_gates.sp logic-count

logic-count: $(LOGIC_BUILD)/ms_count_test_gates.sp

logic-test: logic-bench logic-reset

# D_COSIM IMAGE
# The wrapper comes first so that its timescale holds for every module.
$(LOGIC_BUILD)/ms_cosim.vvp: rtl/ms_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s ms_cosim -o $@ rtl/ms_cosim.sv $(LOGIC_RTL)

# GATE NETLIST
$(LOGIC_BUILD)/ms_logic_gates.json: logic/synth.tcl $(LOGIC_RTL)
	@mkdir -p $(@D)
	LOGIC_BUILD=$(abspath $(LOGIC_BUILD)) $(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -c logic/synth.tcl

$(LOGIC_BUILD)/ms_logic_gates.sp: $(LOGIC_BUILD)/ms_logic_gates.json logic/gates.py
	python3 logic/gates.py $< $@

# COUNTER NETLIST FOR THE TRIM BENCH
$(LOGIC_BUILD)/ms_count_test_gates.json: logic/synth_count.tcl logic/ms_count_test.sv rtl/ms_count.sv
	@mkdir -p $(@D)
	LOGIC_BUILD=$(abspath $(LOGIC_BUILD)) $(YOSYS) -q -l $(LOGIC_BUILD)/synth_count.log -c logic/synth_count.tcl

$(LOGIC_BUILD)/ms_count_test_gates.sp: $(LOGIC_BUILD)/ms_count_test_gates.json logic/gates.py
	python3 logic/gates.py --top ms_count_test $< $@

# TESTBENCHES
# The bench runs with a freeze delay shorter and one longer than the 10 ns STOP high phase, and
# with a 2 ns high phase, shorter than the capture tap.
$(LOGIC_BUILD)/ms_logic_tb.vvp: $(LOGIC_TESTS)/ms_logic_tb.sv $(LOGIC_TESTS)/ms_ring_model.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s ms_logic_tb -o $@ $^

$(LOGIC_BUILD)/ms_logic_tb_long.vvp: $(LOGIC_TESTS)/ms_logic_tb.sv $(LOGIC_TESTS)/ms_ring_model.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s ms_logic_tb -Pms_logic_tb.LATE=12730.0 -Pms_logic_tb.CAP=6500.0 -o $@ $^

$(LOGIC_BUILD)/ms_logic_tb_short.vvp: $(LOGIC_TESTS)/ms_logic_tb.sv $(LOGIC_TESTS)/ms_ring_model.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s ms_logic_tb -Pms_logic_tb.HIGH=2000.0 -o $@ $^

$(LOGIC_BUILD)/ms_logic_reset_tb.vvp: $(LOGIC_TESTS)/ms_logic_reset_tb.sv $(LOGIC_TESTS)/ms_ring_model.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s ms_logic_reset_tb -o $@ $^

# Each prints its figure (failures, unknown_outputs) and fails on a nonzero one.
logic-bench: $(LOGIC_BUILD)/ms_logic_tb.vvp $(LOGIC_BUILD)/ms_logic_tb_long.vvp $(LOGIC_BUILD)/ms_logic_tb_short.vvp
	$(VVP) -n $(LOGIC_BUILD)/ms_logic_tb.vvp
	$(VVP) -n $(LOGIC_BUILD)/ms_logic_tb_long.vvp
	$(VVP) -n $(LOGIC_BUILD)/ms_logic_tb_short.vvp

logic-reset: $(LOGIC_BUILD)/ms_logic_reset_tb.vvp
	$(VVP) -n $<
