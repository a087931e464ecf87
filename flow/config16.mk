include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

# SIXTEEN CHANNELS
# A nickname of its own keeps this run's tree apart from the eight-channel one.
export DESIGN_NICKNAME = bagwin_seq16
export VERILOG_TOP_PARAMS = CHANNELS 16
