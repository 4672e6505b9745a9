export DESIGN_NAME     = sigtide_logic
export DESIGN_NICKNAME = sigtide
export PLATFORM        = sky130hd

SIGTIDE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SIGTIDE_RTL  := $(abspath $(SIGTIDE_FLOW)/../rtl)

# SOURCES
export VERILOG_FILES = $(addprefix $(SIGTIDE_RTL)/, \
    sigtide_sync.sv sigtide_adder.sv sigtide_mash.sv sigtide_spread_centre.sv sigtide_profile.sv sigtide_divctl.sv \
    sigtide_calibration_pkg.sv sigtide_lock_detect.sv sigtide_registers.sv sigtide_sequencer.sv sigtide_logic.sv)
export SDC_FILE           = $(SIGTIDE_FLOW)/sigtide.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
SIGTIDE_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SIGTIDE_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SIGTIDE_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The block is placed sparsely and no two cells abut, because pin access and
# the repair of detailed routing took most of the flow's run time at 40%.
export CORE_UTILIZATION                   = 30
export PLACE_DENSITY                      = 0.45
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# GLOBAL ROUTING
export FASTROUTE_TCL = $(SIGTIDE_FLOW)/fastroute.tcl

# ANTENNAS
# Both repairs are replaced by the hooks. The one after global routing
# inserts diodes only, with a margin, and the one after detailed routing runs
# pin access again for each further pass (see DETAILED ROUTING).
export MAX_REPAIR_ANTENNAS_ITER_GRT =
export MAX_REPAIR_ANTENNAS_ITER_DRT =
export POST_GLOBAL_ROUTE_TCL = $(SIGTIDE_FLOW)/grt_antennas.tcl
export POST_DETAIL_ROUTE_TCL = $(SIGTIDE_FLOW)/drt_antennas.tcl

# DETAILED ROUTING
# The platform's arguments, with the router taking the access points that
# global routing stored, since pin access took 75 s in each stage.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# REPAIR
# The repair after global routing stops OpenROAD here with DRT-9419 (an
# instance missing from the router's set during a parasitic update), so
# setup and hold are repaired after the clock tree only.
export HOLD_SLACK_MARGIN       = 0.05
export SKIP_INCREMENTAL_REPAIR = 1

# ARITHMETIC
# The platform's full-adder map is left out. Its chains of fa cells made the
# sequencer's acceptance path about 12 ns longer at the slow corner.
export ADDER_MAP_FILE :=

# REPORTS
export POST_FINAL_REPORT_TCL = $(SIGTIDE_FLOW)/final_slack.tcl
