# sequencer through the stock flow on sky130hd, run by flow/seq_flow.sh

ifeq ($(and $(PROJECT_ROOT),$(SLOW_LIB),$(FAST_LIB)),)
$(error run flow/seq_flow.sh, which sets PROJECT_ROOT, SLOW_LIB and FAST_LIB)
endif

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, repaired together
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SLOW_LIB)
export FAST_LIB_FILES = $(FAST_LIB)

export CORE_UTILIZATION  = 40
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES         = 2
