# ----------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the loop logic
# ----------------------------------------------------------------------
export DESIGN_NAME     = esk_ctrl
export DESIGN_NICKNAME = esk_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE        = $(PROJECT_ROOT)/flow/esk_ctrl.sdc
export LOGIC_SDC       = $(SDC_FILE)

# Corners
LIBERTY                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis
# The SDC is in ns, so the period that yosys-abc takes from it is given here.
# The platform's adder map builds ripple-carry chains of full-adder cells,
# which put the filter's candidate sums alone over 10 ns at the slow corner,
# so adders are left to yosys and abc.
export ABC_CLOCK_PERIOD_IN_PS = 10000
export ADDER_MAP_FILE         :=

# Floorplan
# The 33 candidate sums and their select tree congest global routing at
# 40% utilization, so the core is sized for 25%.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.50

# Timing repair
# Port budgets count from the built tree, so setup and hold are repaired
# once, after clock tree synthesis, with the SDC read again.
export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
