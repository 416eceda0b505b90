LANE_FLOW := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = tx_top
export SDC_FILE = $(LANE_FLOW)/tx_top/tx_top.sdc

include $(LANE_FLOW)/flow.mk
