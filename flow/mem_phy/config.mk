# Memory side
SIDE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME      = mem_phy
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

include $(SIDE_DIR)/../common.mk
