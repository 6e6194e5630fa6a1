# caetia_ctrl through the stock OpenROAD flow, sky130hd, slow and fast corners.
# flow/run.sh sets CAETIA_ROOT (the project's root) and WORK_HOME (this run's folder).
export DESIGN_NAME     = caetia_ctrl
export DESIGN_NICKNAME = caetia_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CAETIA_ROOT)/rtl/caetia_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CAETIA_ROOT)/flow/constraint.sdc

# The stock flow repairs one corner unless it is given both: slow for setup, fast for hold. At 1.60 V the cold
# slow Liberty is the slower one (dfrtp_1 clock to output 4% above ss_100C_1v60); 1.95 V cold is the fastest.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair aims 50 ps past zero, so that the routed result keeps a margin at the fast corner.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT    = 100

# About 60 cells: a fixed 70 um square holds the 32 pins and two straps of met4 and met5.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.5

# After the final report, each corner's worst setup and hold slack, for flow/figures.py.
export POST_FINAL_REPORT_TCL = $(CAETIA_ROOT)/flow/corners.tcl

export NUM_CORES = 1
