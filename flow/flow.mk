# ==============================================================================
# flow.mk  place and route of sram_ctrl, and its routed netlist
# ==============================================================================

FLOW_WORK   := $(BUILD)/flow
FLOW_FINAL  := $(FLOW_WORK)/results/sky130hd/sram_ctrl/base/6_final.v
FLOW_INPUTS := rtl/sram_ctrl.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh)

.PHONY: flow

flow: $(BUILD)/rtl/sram_ctrl_routed.spice

rtl: $(BUILD)/rtl/sram_ctrl_routed.spice

# ORFS keeps timestamps of its own, so any change reruns it from the start.
$(FLOW_FINAL): $(FLOW_INPUTS)
	@command -v openroad >/dev/null || { echo "missing tool: openroad"; exit 1; }
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	FLOW_WORK=$(abspath $(FLOW_WORK)) flow/run_flow.sh > $(FLOW_WORK)/run.log 2>&1 || { tail -40 $(FLOW_WORK)/run.log; exit 1; }
	@test -s $@ || { tail -40 $(FLOW_WORK)/run.log; echo "the flow wrote no $@"; exit 1; }

$(BUILD)/rtl/sram_ctrl_routed.spice: $(FLOW_FINAL) rtl/write_gates.py
	@mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) rtl/write_gates.py $< $@
