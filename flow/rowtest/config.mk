export DESIGN_NAME = rowtest
export DESIGN_NICKNAME = rowtest
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

export SYNTH_NETLIST_FILES = $(PROJECT)/rtl/rowtest.v
export VERILOG_FILES = $(PROJECT)/rtl/rowtest.v
export SDC_FILE = $(PROJECT)/flow/rowtest/constraint.sdc
export WA_MASTERS = $(WORK_HOME)/rowtest.masters
# the nets that an NFS output drives, which the guard keeps untouched (waprex.rowtest --nfs-nets)
export WA_NFS_NETS = $(shell cat $(WORK_HOME)/rowtest.nfs)
export ROWTEST_CELLS = $(WA_CELLS)
export ROWTEST_FIXED = $(PROJECT)/flow/rowtest/fixed.tcl

# initialize_floorplan snaps the core's lower left up to whole sites and rows, so the core is given
# there already (42 sites and 6 rows from the die origin); 23 rows hold the fixed groups of wa_cmp42_1 two to a row
export DIE_AREA = 0 0 150 130
export CORE_AREA = 20.16 22.68 129.6 109.62
export PLACE_DENSITY = 0.45
