# ----------------------------------------------------------------------
# config.mk    ORFS configuration of the routed block
# ----------------------------------------------------------------------

GLEAN_ROOT    := $(abspath $(dir $(DESIGN_CONFIG))/..)
BLOCK_VARIANT ?= glean

export DESIGN_NAME = glean_block
export PLATFORM    = ihp-sg13g2

# GLEAN's block, with one adder fixed under a TopMetal1 stripe, or the same
# block with each adder and XOR made of kit cells
ifeq ($(BLOCK_VARIANT),glean)
  export DESIGN_NICKNAME = glean_block
  BLOCK_NETLIST          = $(GLEAN_ROOT)/block/glean_block.v
  export POST_PDN_TCL    = $(GLEAN_ROOT)/block/under_stripe.tcl
else ifeq ($(BLOCK_VARIANT),kit)
  export DESIGN_NICKNAME = kit_block
  BLOCK_NETLIST          = $(GLEAN_ROOT)/block/kit_block.v
else
  $(error BLOCK_VARIANT is glean or kit, not '$(BLOCK_VARIANT)')
endif

# structural netlist, so that synthesis removes no GLEAN instance
export VERILOG_FILES       = $(BLOCK_NETLIST)
export SYNTH_NETLIST_FILES = $(BLOCK_NETLIST)
export SDC_FILE            = $(GLEAN_ROOT)/block/constraint.sdc

# GLEAN's views as just built
export ADDITIONAL_LEFS     = $(sort $(wildcard $(GLEAN_ROOT)/build/lef/glean_*.lef))
export ADDITIONAL_TYP_LIBS = $(GLEAN_ROOT)/build/lib/typ_1p20V_25C/glean.lib
export ADDITIONAL_GDS      = $(sort $(wildcard $(GLEAN_ROOT)/build/gds/glean_*.gds))

# fill between placed cells
export FILL_CELLS = glean_decap_4 glean_fill_1

# the platform's 0.65 lies under the cells' share of the free area, which global
# placement then raises with a warning (GPL-0302)
export CORE_UTILIZATION = 65
export PLACE_DENSITY    = 0.75

# datapath kept whole before eliminate_dead_logic
export PRE_FLOORPLAN_TCL = $(GLEAN_ROOT)/block/dont_touch.tcl
