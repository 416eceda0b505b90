LANE_FLOW := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = tx_top
export SDC_FILE = $(LANE_FLOW)/tx_top/tx_top.sdc

# the serializer words carry the route to seventeen serializers; the default port buffer
# (sg13g2_buf_1) takes 0.8 ns into that load at slow, and the setup repair leaves it in place
export BUFFER_PORTS_ARGS = -buffer_cell sg13g2_buf_8

include $(LANE_FLOW)/flow.mk
