LANE_FLOW := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = rx_top
export SDC_FILE = $(LANE_FLOW)/rx_top/rx_top.sdc

include $(LANE_FLOW)/flow.mk
