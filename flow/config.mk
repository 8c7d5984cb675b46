# The logic (adc_ctrl with its selector, 12 bits) through the kit's stock OpenROAD flow
# on sky130hd. flow/run.sh sets ADC_ROOT (the project's root) and WORK_HOME (under build/).
export DESIGN_NAME     = adc_ctrl
export DESIGN_NICKNAME = adc_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ADC_ROOT)/rtl/selector.sv $(ADC_ROOT)/rtl/adc_ctrl.sv
export SDC_FILE      = $(ADC_ROOT)/flow/constraint.sdc
# the SystemVerilog (int casts, automatic functions) goes in through Yosys's slang front end
export SYNTH_HDL_FRONTEND = slang

# Timing repaired and reported at two Liberty corners that bracket the converter's locked
# ones (1.71 to 1.89 V, -40 to 105 C): slow ss 100 C 1.60 V, fast ff -40 C 1.95 V.
# Synthesis maps with the platform's typical view (LIB_FILES).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repaired to 0.1 ns beyond the bound: the hold bounds are the ones that bind here
# (the outputs' 0.05 ns earliest change; the 125 ns period leaves setup far off).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# About 1330 cells from synthesis. At 35 % the core is 33616 um2; 50 % with density 0.65
# gave 23473 um2, but the hold line's latest change grew from 2.93 to 3.72 ns (slow corner)
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 100
